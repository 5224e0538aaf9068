* column_bench: pixel, bias, clock drivers and next-stage load around one enna_column
* The including deck defines the stimulus nodes rst_in, amp_in, hold_in, prst_in, ptx_in,
* vrd_in and code_in0 to code_in4, each as a bench source against ground.

* supplies and references; bench resistors are noiseless, so .noise sees the column alone
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix vpix 0 {vdd}
Ibias vdd ibias 30u
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k noisy=0

* clocks through kit buffers
Xbuf_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
Xbuf_amp amp_in vss vss vdd vdd amp sky130_fd_sc_hd__buf_4
Xbuf_hold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_4
Xbuf_code0 code_in0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_code1 code_in1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code2 code_in2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code3 code_in3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf_code4 code_in4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Cw_rst rst 0 10f
Cw_amp amp 0 10f
Cw_hold hold 0 10f

* 4T-style pixel, hard reset through a native device with a boosted gate
Rprst prst_in prst 1k noisy=0
Rptx ptx_in ptx 1k noisy=0
Rvrd vrd_in vrd 100 noisy=0
XMpix_rst vrd prst fd vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpix_sf vpix fd sf vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpix_sel sf vpix col vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native, so the follower and not the select device sets the column
XCpix_tx fd ptx sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ charge transfer as a step through 53 fF
Cpix_fd fd 0 2f

* column line and next stage
XCline col vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF of column line
XCnext out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ next stage input, 2 pF

