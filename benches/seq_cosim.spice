* Wake-up sequencer (lna_seq) co-simulated in Icarus, with kit buffers on en and fc

.subckt lna_seq_cosim clk rst_n wake count0 count1 count2 count3 en fc vddd vssd

* Input bridges
* Both thresholds sit at half of vddd. A window between them would pass an
* unknown state to the flops, and 0 to x to 1 counts as two clock edges.
ainput [%vd(clk vssd) %vd(rst_n vssd) %vd(wake vssd) %vd(count3 vssd) %vd(count2 vssd) %vd(count1 vssd) %vd(count0 vssd)]
+ [clk_d rst_n_d wake_d count3_d count2_d count1_d count0_d] seq_input
.model seq_input adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p

* Sequencer
* The ports are bound by order, so the vectors follow the module header with
* count most significant bit first. One vector each way keeps that order
* stable between simulators. The 300 ps output delay stands for the
* clock-to-output time of a kit flop.
aseq [clk_d rst_n_d wake_d count3_d count2_d count1_d count0_d] [en_d fc_d] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_seq.vvp"] delay=300p

* Output bridges and drivers
aoutput [en_d fc_d] [%vd(en_raw vssd) %vd(fc_raw vssd)] seq_output
.model seq_output dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
xen_buffer en_raw vssd vssd vddd vddd en sky130_fd_sc_hd__buf_2
xfc_buffer fc_raw vssd vssd vddd vddd fc sky130_fd_sc_hd__buf_2

.ends lna_seq_cosim
