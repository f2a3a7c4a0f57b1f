* trim_model, block runs in the drawn core: the half-cells' ramps with vc held at vpre
* The core starts from off with preset held, so the comparators trip at vpre and the averaging
* loop is out of the path; each ramp still carries every load that it has in the core (R1 into
* vx at vref, the mux, the comparator, the drawn wiring). trim_model.py reads the ramps, the
* mux's break and the latch's delay from ramp.txt.
.include @HEADER@
.include @NETLIST@
.option reltol=1e-4 method=gear klu

vsup vdda 0 @VDD@
vss vssa 0 0
.include @ROOT@/benches/bias_source.inc
* en_a rises at 1 us with a 5 ns edge through 1 kOhm; preset stays high
ben_a en_a_src 0 v = v(vdda)*pwl(time, 0, 0, 1u, 0, 1.005u, 1, 1, 1)
bpreset preset_src 0 v = v(vdda)
ren_a en_a_src en_a 1k
rpreset preset_src preset 1k
cw_en en_a 0 20f
cw_preset preset 0 20f
@TRIM@
xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

* max step 100 ns: against 20 ns the fitted delays moved by under 2 ns and the model's periods at
* codes 0, 32 and 63 by under 0.04% at tt, ss_cold and ff_hot (signoff sim trim_model at each
* corner), for under half the CPU time; the agreement runs with the drawn core are the arbiter
.save v(clk) v(xcore.ra) v(xcore.rb) v(xcore.xsw_ma) v(xcore.xsw_mb)
.tran 5n @STOP@ 0 100n

.control
set num_threads=1
option temp=@TEMP@
run
wrdata ramp.txt v(clk) v(xcore.ra) v(xcore.rb) v(xcore.xsw_ma) v(xcore.xsw_mb)
rusage time
.endc
.end
