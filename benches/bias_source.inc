* ibias: 1 uA from a pfet mirror off vdda, so the pin is never pulled above the supply
iref_bench nref_bench 0 1u
xmp_bench_ref nref_bench nref_bench vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bench_out ibias nref_bench vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
