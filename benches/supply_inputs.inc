* ibias from a pfet mirror on a bench supply of its own, so that only the pin's current reaches the macro
vbias_sup vbias_sup 0 {vdd}
iref_bench nref_bench 0 1u
xmp_bench_ref nref_bench nref_bench vbias_sup vbias_sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bench_out ibias_src nref_bench vbias_sup vbias_sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibias ibias_src ibias 0

* Code 32 on the trim pins (t5 driven high, the others open on their pull-downs) and every
* link intact: an unlocked part, which runs code 63 until the read at wake ends.
vt5 t5 0 {vccd}
.include fuse_bank.inc
