* ibias from a pfet mirror on a bench supply of its own, so that only the pin's current reaches the macro
vbias_sup vbias_sup 0 {vdd}
iref_bench nref_bench 0 1u
xmp_bench_ref nref_bench nref_bench vbias_sup vbias_sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bench_out ibias_src nref_bench vbias_sup vbias_sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibias ibias_src ibias 0

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)
