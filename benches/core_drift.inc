* Netlist of the core drift decks (core_supply, core_temp): the oscillator core at code 32 on
* the supply vsup, with the sequence of core_sequence.inc.
vsup vdda 0 {vdd}
vss vssa 0 0
.include bias_source.inc
.include core_sequence.inc

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

.save v(clk) v(xcore.vc)
* Each point stops once settled (settle.inc); tstop only ends a clock that has stopped, and is
* the rise budget at the slowest period, about 10 us at ss_cold.
.tran 50n 1.3m
