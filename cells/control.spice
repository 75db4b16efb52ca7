* halbit control: input flops, self-timed access pulse, column select
.subckt control clk ctl_clk_en bl_hold stress_en addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we
+ ra0 ra1 ra2 ra3 sel0 sel1 sel0_b sel1_b d0 d1 d2 d3 d4 d5 d6 d7 wl_en pre_b sae wen lat_g bitline_hold vdd vss

* clock gate, closed by the sequencer outside normal mode and by the stress_en pin at once,
* so the rising edge that starts a run makes no access; the sequencer's own enable falls only
* after that edge, too late for the gate's latch, which samples while clk is low. stress_en
* therefore meets setup to clk here as it does at the sequencer's gate.
xclk_en stress_en ctl_clk_en vss vss vdd vdd clk_en sky130_fd_sc_hd__and2b_1
xgate clk clk_en vss vss vdd vdd gclk_raw sky130_fd_sc_hd__dlclkp_1
xgclk gclk_raw vss vss vdd vdd gclk sky130_fd_sc_hd__clkbuf_4

* input flops
xflop_a0 gclk addr0 vss vss vdd vdd aq0 sky130_fd_sc_hd__dfxtp_1
xflop_a1 gclk addr1 vss vss vdd vdd ra0 sky130_fd_sc_hd__dfxtp_1
xflop_a2 gclk addr2 vss vss vdd vdd ra1 sky130_fd_sc_hd__dfxtp_1
xflop_a3 gclk addr3 vss vss vdd vdd ra2 sky130_fd_sc_hd__dfxtp_1
xflop_a4 gclk addr4 vss vss vdd vdd ra3 sky130_fd_sc_hd__dfxtp_1
xflop_d0 gclk din0 vss vss vdd vdd d0 sky130_fd_sc_hd__dfxtp_1
xflop_d1 gclk din1 vss vss vdd vdd d1 sky130_fd_sc_hd__dfxtp_1
xflop_d2 gclk din2 vss vss vdd vdd d2 sky130_fd_sc_hd__dfxtp_1
xflop_d3 gclk din3 vss vss vdd vdd d3 sky130_fd_sc_hd__dfxtp_1
xflop_d4 gclk din4 vss vss vdd vdd d4 sky130_fd_sc_hd__dfxtp_1
xflop_d5 gclk din5 vss vss vdd vdd d5 sky130_fd_sc_hd__dfxtp_1
xflop_d6 gclk din6 vss vss vdd vdd d6 sky130_fd_sc_hd__dfxtp_1
xflop_d7 gclk din7 vss vss vdd vdd d7 sky130_fd_sc_hd__dfxtp_1
xflop_we gclk we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1

* bitline hold from the sequencer, for the eight slices and the gates below
xhold_buf bl_hold vss vss vdd vdd bitline_hold sky130_fd_sc_hd__buf_4

* column select
* While the bitlines are held both write-driver legs are on and both read-mux columns are off,
* because a sense amplifier left on a bitline feeds it from vdd through its latch pFETs.
xsel1 aq0 bitline_hold vss vss vdd vdd sel1 sky130_fd_sc_hd__or2_4
xsel0 bitline_hold aq0 vss vss vdd vdd sel0 sky130_fd_sc_hd__or2b_4
xsel0_b aq0 bitline_hold vss vss vdd vdd sel0_b sky130_fd_sc_hd__or2_4
xsel1_b bitline_hold aq0 vss vss vdd vdd sel1_b sky130_fd_sc_hd__or2b_4

* delay chain from the gated clock, about 0.38 ns a stage at tt
* The and2 restarts clear the chain in four segments when gclk falls, so the falling edge is
* through in 1.6 ns at tt and not 4.6 ns. Through all 14 stages it set the time step of the
* whole-macro benches for a tenth of each cycle. The restarts delay c12 and c14 by under 0.1 ns.
xchain1 gclk vss vss vdd vdd c1 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain2 c1 vss vss vdd vdd c2 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain3 c2 vss vss vdd vdd c3 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain4 c3 vss vss vdd vdd c4 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain5 c4 vss vss vdd vdd c5 sky130_fd_sc_hd__clkdlybuf4s50_1
xrestart_buf gclk vss vss vdd vdd restart sky130_fd_sc_hd__buf_2
xrestart5 c5 restart vss vss vdd vdd r5 sky130_fd_sc_hd__and2_1
xchain6 r5 vss vss vdd vdd c6 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain7 c6 vss vss vdd vdd c7 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain8 c7 vss vss vdd vdd c8 sky130_fd_sc_hd__clkdlybuf4s50_1
xrestart8 c8 restart vss vss vdd vdd r8 sky130_fd_sc_hd__and2_1
xchain9 r8 vss vss vdd vdd c9 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain10 c9 vss vss vdd vdd c10 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain11 c10 vss vss vdd vdd c11 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain12 c11 vss vss vdd vdd c12 sky130_fd_sc_hd__clkdlybuf4s50_1
xrestart12 c12 restart vss vss vdd vdd r12 sky130_fd_sc_hd__and2_1
xchain13 r12 vss vss vdd vdd c13 sky130_fd_sc_hd__clkdlybuf4s50_1
xchain14 c13 vss vss vdd vdd c14 sky130_fd_sc_hd__clkdlybuf4s50_1

* precharge off from the clock edge until the word line has fallen
xpre c14 gclk vss vss vdd vdd pre_access sky130_fd_sc_hd__and2b_1
xpre_hold pre_access bitline_hold vss vss vdd vdd pre_raw sky130_fd_sc_hd__or2_1
xpre_buf pre_raw vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_8

* word-line enable, after the row address has settled, about 4 ns at tt
xwl c12 c2 vss vss vdd vdd wl_raw sky130_fd_sc_hd__and2b_1
xwl_buf wl_raw vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_2

* sense enable, three stages after the word line, reads only
* The restart clock closes the window as well, because c14 clears before c5 when the clock falls.
xsae c14 c5 restart vss vss vdd vdd sae_window sky130_fd_sc_hd__and3b_1
xsae_read we_q sae_window vss vss vdd vdd sae_raw sky130_fd_sc_hd__and2b_1
xsae_buf sae_raw vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* output latch gate, closes with the word line while the latch still holds
xlat sae_raw wl_raw vss vss vdd vdd lat_raw sky130_fd_sc_hd__and2_1
xlat_buf lat_raw vss vss vdd vdd lat_g sky130_fd_sc_hd__buf_2

* write enable for the word-line pulse
xwen wl_raw we_q vss vss vdd vdd wen_access sky130_fd_sc_hd__and2_1
xwen_hold wen_access bitline_hold vss vss vdd vdd wen_raw sky130_fd_sc_hd__or2_1
xwen_buf wen_raw vss vss vdd vdd wen sky130_fd_sc_hd__buf_4

.ends control
