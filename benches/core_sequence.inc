* Sequence of the core decks: en_a rises at 1 us, and settle.inc releases preset with a 5 ns
* edge 10 ns after the clk rise that it counts. Both swing the core's own supply through
* 1 kOhm, so that a supply sweep moves them too.
ben_a en_a_src 0 v = v(vdda)*pwl(time, 0, 0, 1u, 0, 1.005u, 1, 1, 1)
vpreset_level preset_level 0 pwl(0 1 1 1)
bpreset preset_src 0 v = v(vdda)*v(preset_level)
ren_a en_a_src en_a 1k
rpreset preset_src preset 1k
cw_en en_a 0 20f
cw_preset preset 0 20f
