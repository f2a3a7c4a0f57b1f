* trim_model, agreement run: the drawn core's settled period at one trim code, at the corner
* The sequence and the settle check are the core drift decks' (core_sequence.inc, settle.inc):
* preset released on the first clk rise, the period read once two successive 16-period means
* agree within 0.02%.
.include @HEADER@
.include @NETLIST@
* chgtol 3e-14: at the default 1e-14 the extracted core's fF nodes held ngspice to ns steps for
* about 200 ns after each edge; at tt the periods at codes 0, 32 and 63 moved under 0.004%, each
* closer to a reltol 1e-5 run
.option reltol=1e-4 method=gear klu chgtol=3e-14

vsup vdda 0 @VDD@
vss vssa 0 0
.include @ROOT@/benches/bias_source.inc
.include @ROOT@/benches/core_sequence.inc
@TRIM@
xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

.save v(clk) v(xcore.vc)
.tran 50n 1.3m

.control
set num_threads=1
option temp=@TEMP@
set point = code@CODE@
let rise_budget = 120
let preset_rises = 1
let settle_tolerance = 2e-4
let run_end = 1.3m
.include @ROOT@/benches/settle.inc
if agreed = 1
  echo "core_period $&settled_period"
end
rusage time
.endc
.end
