alkor first conversion after power-up with the clock stopped, 128 clocks at vind
.include $ROOT/spice/alkor_mod.spice
.include $ROOT/spice/alkor_top.spice
.model alkor_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/alkor_ctrl_cosim.vvp"]
.param clocks=128
.include $ROOT/benches/conv_body.sp
.end
