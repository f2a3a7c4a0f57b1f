* logic outputs as kit-cell drivers: vccd swing, 0.2 ns edges, 1 kOhm
abridge_out [en_a_d preset_d] [en_a_src preset_src] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n
ren en_a_src en_a 1k
rpr preset_src preset 1k
cw_en en_a 0 20f
cw_pr preset 0 20f
