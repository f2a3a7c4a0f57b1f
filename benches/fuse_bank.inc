* Fuse read path of the whole-macro benches: seven intact links (1 kOhm to vssd), the sense
* cells and pin pull-downs as transistors, bridged to and from the frame logic. The deck gives
* vccd, vssd and the out_bridge of logic_drivers.inc; the core takes its code from code0 to code5.
.include ../spice/ft_fuse_bank.spice

rlink0 fuse_t0 vssd 1k
rlink1 fuse_t1 vssd 1k
rlink2 fuse_t2 vssd 1k
rlink3 fuse_t3 vssd 1k
rlink4 fuse_t4 vssd 1k
rlink5 fuse_t5 vssd 1k
rlink_lock fuse_lock vssd 1k
xfuse vccd vssd rd fuse_t0 fuse_t1 fuse_t2 fuse_t3 fuse_t4 fuse_t5 fuse_lock
+ q0 q1 q2 q3 q4 q5 lock_q t0 t1 t2 t3 t4 t5 test_short ft_fuse_bank

* sense outputs and trim pins into the logic
abridge_fuse_in [t0 t1 t2 t3 t4 t5 q0 q1 q2 q3 q4 q5 lock_q] [t0_d t1_d t2_d t3_d t4_d t5_d q0_d q1_d q2_d q3_d q4_d q5_d lock_q_d] fuse_in_bridge
.model fuse_in_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n

* read strobe and applied code as kit-cell drivers: the strobe's wire reaches seven cells
abridge_fuse_out [fuse_rd_d code0_d code1_d code2_d code3_d code4_d code5_d] [rd_src code0_src code1_src code2_src code3_src code4_src code5_src] out_bridge
rrd rd_src rd 1k
cw_rd rd 0 50f
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k
cw_code0 code0 0 20f
cw_code1 code1 0 20f
cw_code2 code2 0 20f
cw_code3 code3 0 20f
cw_code4 code4 0 20f
cw_code5 code5 0 20f
