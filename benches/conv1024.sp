alkor conversion, 1024 clocks at vind
.include $ROOT/spice/alkor_mod.spice
.include $ROOT/spice/alkor_top.spice
.model alkor_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/alkor_ctrl_cosim_1024.vvp"]
.param clocks=1024
.include $ROOT/benches/conv_body.sp

* the integrator starts discharged, with its outputs at the output common mode and the virtual
* grounds at the input common mode
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xmod.vgp)={vref/2} v(xtop.xmod.vgn)={vref/2}
.end
