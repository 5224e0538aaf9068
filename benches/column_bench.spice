* column_bench: pixel, bias, clock drivers and next-stage load around one enna_column
* The including deck defines the stimulus nodes rst_in, amp_in, hold_in, prst_in, ptx_in,
* vrd_in, sclk_in, sdi_in, load_in and reset_in, each as a bench source against ground.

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
Xbuf_sclk sclk_in vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2
Xbuf_sdi sdi_in vss vss vdd vdd sdi sky130_fd_sc_hd__buf_2
Xbuf_load load_in vss vss vdd vdd load sky130_fd_sc_hd__buf_2
Xbuf_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Cw_rst rst 0 10f
Cw_amp amp 0 10f
Cw_hold hold 0 10f

* sdo drives the next column's sdi, a kit buffer input here
Xnext_sdi sdo vss vss vdd vdd sdo_next sky130_fd_sc_hd__buf_2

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

