* en and fc reach the amplifier through the sequencer's output buffers on vddd

xen_buffer en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xfc_buffer fc_drive 0 0 vddd vddd fc sky130_fd_sc_hd__buf_2
