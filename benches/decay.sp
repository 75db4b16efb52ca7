halbit storage-node decay after a discharge, bitlines held at 0 by the slice
.include ../cells/slice.spice
.include ../cells/decoder.spice

* ngspice puts gmin across every junction, and the default 1e-12 S drains a node at 0.1 V with
* 100 fA, more than the cold leakage that sets the decay. The run is repeated at a tenth of it.
.option gmin=1e-18

* gear with a breakpoint grid, 20 points a decade of the time after the discharge edge from 1 ns
* The writes get a grid of 50 ns, because with longer steps a whole column once flipped with its
* word lines low.
.option klu method=gear
vtime_grid time_grid 0 pwl(
+ 0 0 19.5u 0m 19.55u 1m 19.6u 0m 19.65u 1m 19.7u 0m 19.75u 1m 19.8u 0m
+ 19.85u 1m 19.9u 0m 19.95u 1m 20u 0m 20.05u 1m 20.1u 0m 20.15u 1m 20.2u 0m
+ 20.25u 1m 20.3u 0m 20.35u 1m 20.4u 0m 20.45u 1m 20.5u 0m 20.55u 1m 20.6u 0m
+ 20.65u 1m 20.7u 0m 20.75u 1m 20.8u 0m 20.85u 1m 20.9u 0m 20.95u 1m 21u 0m
+ 21.05u 1m 21.1u 0m 21.15u 1m 21.2u 0m 21.25u 1m 21.3u 0m 21.35u 1m 21.4u 0m
+ 21.45u 1m 21.5u 0m 21.55u 1m 21.6u 0m 21.65u 1m 21.7u 0m 21.75u 1m 21.8u 0m
+ 21.85u 1m 21.9u 0m 21.95u 1m 22u 0m 22.05u 1m 22.1u 0m 22.15u 1m 22.2u 0m
+ 22.25u 1m 22.3u 0m 22.35u 1m 22.4u 0m 22.45u 1m 22.5u 0m 22.55u 1m 22.6u 0m
+ 22.65u 1m 22.7u 0m 22.75u 1m 22.8u 0m 22.85u 1m 22.9u 0m 22.95u 1m 23u 0m
+ 23.05u 1m 23.1u 0m 23.15u 1m 23.2u 0m 23.25u 1m 23.3u 0m 23.35u 1m 23.4u 0m
+ 23.45u 1m 23.5u 0m 23.55u 1m 23.6u 0m 23.65u 1m 23.7u 0m 23.75u 1m 23.8u 0m
+ 23.85u 1m 23.9u 0m 23.95u 1m 24u 0m 24.05u 1m 24.1u 0m 24.15u 1m 24.2u 0m
+ 24.25u 1m 24.3u 0m 24.35u 1m 24.4u 0m 24.45u 1m 24.5u 0m 24.55u 1m 24.6u 0m
+ 24.65u 1m 24.7u 0m 24.75u 1m 24.8u 0m 24.85u 1m 24.9u 0m 24.95u 1m 25u 0m
+ 25.05u 1m 25.1u 0m 25.15u 1m 25.2u 0m 25.25u 1m 25.3u 0m 25.35u 1m 25.4u 0m
+ 25.45u 1m 25.5u 0m 25.55u 1m 25.6u 0m 25.65u 1m 25.7u 0m 25.75u 1m 25.8u 0m
+ 25.85u 1m 25.9u 0m 25.95u 1m 26u 0m 26.05u 1m 26.1u 0m 26.15u 1m 26.2u 0m
+ 26.25u 1m 26.3u 0m 26.35u 1m 26.4u 0m 26.45u 1m 26.5u 0m 26.55u 1m 26.6u 0m
+ 26.65u 1m 26.7u 0m 26.75u 1m 26.8u 0m 26.85u 1m 26.9u 0m 26.95u 1m 27u 0m
+ 27.05u 1m 27.1u 0m 27.15u 1m 27.2u 0m 27.25u 1m 27.3u 0m 27.35u 1m 27.4u 0m
+ 27.45u 1m 27.5u 0m 27.55u 1m 27.6u 0m 27.65u 1m 27.7u 0m 27.75u 1m 27.8u 0m
+ 27.85u 1m 27.9u 0m 27.95u 1m 28u 0m 28.05u 1m 28.1u 0m 28.15u 1m 28.2u 0m
+ 28.25u 1m 28.3u 0m 28.35u 1m 28.4u 0m 28.45u 1m 28.5u 0m 28.55u 1m 28.6u 0m
+ 28.65u 1m 28.7u 0m 28.75u 1m 28.8u 0m 28.85u 1m 28.9u 0m 28.95u 1m 29u 0m
+ 29.05u 1m 29.1u 0m 29.15u 1m 29.2u 0m 29.25u 1m 29.3u 0m 29.35u 1m 29.4u 0m
+ 29.45u 1m 29.5u 0m 29.55u 1m 29.6u 0m 29.65u 1m 29.7u 0m 29.75u 1m 29.8u 0m
+ 29.85u 1m 29.9u 0m 29.95u 1m 30u 0m 30.05u 1m 30.1u 0m 30.15u 1m 30.2u 0m
+ 30.25u 1m 30.3u 0m 30.35u 1m 30.4u 0m 30.45u 1m 30.5u 0m 30.55u 1m 30.6u 0m
+ 30.65u 1m 30.7u 0m 30.75u 1m 30.8u 0m 30.85u 1m 30.9u 0m 30.95u 1m 31u 0m
+ 31.05u 1m 31.1u 0m 31.15u 1m 31.2u 0m 31.25u 1m 31.3u 0m 31.35u 1m 31.4u 0m
+ 31.45u 1m 31.5u 0m 31.55u 1m 31.6u 0m 31.65u 1m 31.7u 0m 31.75u 1m 31.8u 0m
+ 31.85u 1m 31.9u 0m 31.95u 1m 32.001u 0m 32.0011u 1m 32.0013u 0m 32.0014u 1m 32.0016u 0m
+ 32.0018u 1m 32.002u 0m 32.0022u 1m 32.0025u 0m 32.0028u 1m 32.0032u 0m 32.0035u 1m 32.004u 0m
+ 32.0045u 1m 32.005u 0m 32.0056u 1m 32.0063u 0m 32.0071u 1m 32.0079u 0m 32.0089u 1m 32.01u 0m
+ 32.0112u 1m 32.0126u 0m 32.0141u 1m 32.0158u 0m 32.0178u 1m 32.02u 0m 32.0224u 1m 32.0251u 0m
+ 32.0282u 1m 32.0316u 0m 32.0355u 1m 32.0398u 0m 32.0447u 1m 32.0501u 0m 32.0562u 1m 32.0631u 0m
+ 32.0708u 1m 32.0794u 0m 32.0891u 1m 32.1u 0m 32.1122u 1m 32.1259u 0m 32.1413u 1m 32.1585u 0m
+ 32.1778u 1m 32.1995u 0m 32.2239u 1m 32.2512u 0m 32.2818u 1m 32.3162u 0m 32.3548u 1m 32.3981u 0m
+ 32.4467u 1m 32.5012u 0m 32.5623u 1m 32.631u 0m 32.7079u 1m 32.7943u 0m 32.8913u 1m 33u 0m
+ 33.122u 1m 33.2589u 0m 33.4125u 1m 33.5849u 0m 33.7783u 1m 33.9953u 0m 34.2387u 1m 34.5119u 0m
+ 34.8184u 1m 35.1623u 0m 35.5481u 1m 35.9811u 0m 36.4668u 1m 37.0119u 0m 37.6234u 1m 38.3096u 0m
+ 39.0795u 1m 39.9433u 0m 40.9125u 1m 42u 0m 43.2202u 1m 44.5893u 0m 46.1254u 1m 47.8489u 0m
+ 49.7828u 1m 51.9526u 0m 54.3872u 1m 57.1189u 0m 60.1838u 1m 63.6228u 0m 67.4813u 1m 71.8107u 0m
+ 76.6684u 1m 82.1187u 0m 88.2341u 1m 95.0957u 0m 102.795u 1m 111.433u 0m 121.125u 1m 132u 0m
+ 144.202u 1m 157.893u 0m 173.254u 1m 190.489u 0m 209.828u 1m 231.526u 0m 255.872u 1m 283.189u 0m
+ 313.838u 1m 348.228u 0m 386.813u 1m 430.107u 0m 478.684u 1m 533.187u 0m 594.341u 1m 662.957u 0m
+ 739.946u 1m 826.328u 0m 923.251u 1m 0.001032 0m 0.001154 1m 0.001291 0m 0.001445 1m 0.001617 0m
+ 0.00181 1m 0.002027 0m 0.002271 1m 0.002544 0m 0.00285 1m 0.003194 0m 0.00358 1m 0.004013 0m
+ 0.004499 1m 0.005044 0m 0.005655 1m 0.006342 0m 0.007111 1m 0.007975 0m 0.008945 1m 0.01003 0m
+ 0.01125 1m 0.01262 0m 0.01416 1m 0.01588 0m 0.01781 1m 0.01998 0m 0.02242 1m 0.02515 0m
+ 0.02822 1m 0.03165 0m 0.03551 1m 0.03984 0m 0.0447 1m 0.05015 0m 0.05627 1m 0.06313 0m
+ 0.07083 1m 0.07946 0m 0.08916 1m 0.1 0m 0.1122 1m 0.1259 0m 0.1413 1m 0.1585 0m
+ 0.1779 1m 0.1996 0m 0.2239 1m 0.2512 0m 0.2819 1m 0.3163 0m 0.3548 1m 0.3981 0m
+ 0.4467 1m 0.5012 0m 0.5624 1m 0.631 0m 0.708 1m 0.7944 0m 0.8913 1m 1 0m
+ 1.122 1m 1.259 0m 1.413 1m 1.585 0m 1.778 1m 1.995 0m 2.239 1m 2.512 0m
+ 2.818 1m 3.162 0m 3.548 1m 3.981 0m 4.467 1m 5.012 0m 5.623 1m 6.31 0m
+ 7.079 1m 7.943 0m 8.913 1m 10 0m 11.22 1m 12.59 0m 14.13 1m 15.85 0m
+ 17.78 1m 19.95 0m 22.39 1m 25.12 0m 28.18 1m 31.62 0m 35.48 1m 39.81 0m
+ 40 1m
+ )
rtime_grid time_grid 0 1meg

* supplies
vstress_supply vstress 0 pwl(0 0 1u {vstress})
vdd_supply vdd 0 pwl(0 0 1u 0 2u {vdd})

* sequencer outputs: safe, normal mode with the writes, break, then one discharge held to the end
vdischarge_source discharge_source 0 pwl(0 0 1u 0 2u {vdd} 4u {vdd} 4.0001u 0 32u 0 32.0001u {vdd})
vop_source op_source 0 pwl(0 0 5u 0 5.0001u {vdd} 30u {vdd} 30.0001u 0)
vhold_source hold_source 0 pwl(0 0 32u 0 32.0001u {vdd})
rdischarge_source discharge_source discharge_on 1k
rop_source op_source op_on 1k
xheader vdd vstress vdda op_on 0 discharge_on 0 header

* the other 224 cells of the array as their share of its measured 1.5 pF
xarray_rest vdda 0 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* the control's output stage and the decoder
* The control's flop outputs, word-line pulse (wl_raw) and precharge window (pre_access) are
* sources that the control section fills with the write cycles. From the discharge edge
* bitline_hold turns precharge and read mux off and both write-driver legs on.
vaq0 aq0 0 pwl(0 0 1 0)
vra0 ra0 0 pwl(0 0 1 0)
vra1 ra1 0 pwl(0 0 1 0)
vra2 ra2 0 pwl(0 0 1 0)
vra3 ra3 0 pwl(0 0 1 0)
vwl_raw wl_raw 0 pwl(0 0 1 0)
vpre_access pre_access 0 pwl(0 0 1 0)
vdata data 0 pwl(0 0 1 0)
vnormal_source normal_source 0 pwl(0 0 5u 0 5.0001u {vdd} 30u {vdd} 30.0001u 0)
xwordline_off normal_source 0 0 vdd vdd wordline_off sky130_fd_sc_hd__inv_2
xhold_buf hold_source 0 0 vdd vdd bitline_hold sky130_fd_sc_hd__buf_4
xsel1 aq0 bitline_hold 0 0 vdd vdd sel1 sky130_fd_sc_hd__or2_4
xsel0 bitline_hold aq0 0 0 vdd vdd sel0 sky130_fd_sc_hd__or2b_4
xsel0_b aq0 bitline_hold 0 0 vdd vdd sel0_b sky130_fd_sc_hd__or2_4
xsel1_b bitline_hold aq0 0 0 vdd vdd sel1_b sky130_fd_sc_hd__or2b_4
xpre_hold pre_access bitline_hold 0 0 vdd vdd pre_raw sky130_fd_sc_hd__or2_1
xpre_buf pre_raw 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_8
xwl_buf wl_raw 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_2
xwen wl_raw vdd 0 0 vdd vdd wen_access sky130_fd_sc_hd__and2_1
xwen_hold wen_access bitline_hold 0 0 vdd vdd wen_raw sky130_fd_sc_hd__or2_1
xwen_buf wen_raw 0 0 vdd vdd wen sky130_fd_sc_hd__buf_4
xsae_buf 0 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
xlat_buf 0 0 0 vdd vdd lat_g sky130_fd_sc_hd__buf_2
xdecoder ra0 ra1 ra2 ra3 wl_en wordline_off wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vdd 0 decoder

xslice bl0 blb0 bl1 blb1 pre_b sel0_b sel1_b sel0 sel1 sae wen lat_g bitline_hold data dout vdd 0 slice
xload dout 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* the slice's two columns
xcell0_0 bl0 blb0 wl0 vdda 0 bitcell
xcell1_0 bl1 blb1 wl0 vdda 0 bitcell
xcell0_1 bl0 blb0 wl1 vdda 0 bitcell
xcell1_1 bl1 blb1 wl1 vdda 0 bitcell
xcell0_2 bl0 blb0 wl2 vdda 0 bitcell
xcell1_2 bl1 blb1 wl2 vdda 0 bitcell
xcell0_3 bl0 blb0 wl3 vdda 0 bitcell
xcell1_3 bl1 blb1 wl3 vdda 0 bitcell
xcell0_4 bl0 blb0 wl4 vdda 0 bitcell
xcell1_4 bl1 blb1 wl4 vdda 0 bitcell
xcell0_5 bl0 blb0 wl5 vdda 0 bitcell
xcell1_5 bl1 blb1 wl5 vdda 0 bitcell
xcell0_6 bl0 blb0 wl6 vdda 0 bitcell
xcell1_6 bl1 blb1 wl6 vdda 0 bitcell
xcell0_7 bl0 blb0 wl7 vdda 0 bitcell
xcell1_7 bl1 blb1 wl7 vdda 0 bitcell
xcell0_8 bl0 blb0 wl8 vdda 0 bitcell
xcell1_8 bl1 blb1 wl8 vdda 0 bitcell
xcell0_9 bl0 blb0 wl9 vdda 0 bitcell
xcell1_9 bl1 blb1 wl9 vdda 0 bitcell
xcell0_10 bl0 blb0 wl10 vdda 0 bitcell
xcell1_10 bl1 blb1 wl10 vdda 0 bitcell
xcell0_11 bl0 blb0 wl11 vdda 0 bitcell
xcell1_11 bl1 blb1 wl11 vdda 0 bitcell
xcell0_12 bl0 blb0 wl12 vdda 0 bitcell
xcell1_12 bl1 blb1 wl12 vdda 0 bitcell
xcell0_13 bl0 blb0 wl13 vdda 0 bitcell
xcell1_13 bl1 blb1 wl13 vdda 0 bitcell
xcell0_14 bl0 blb0 wl14 vdda 0 bitcell
xcell1_14 bl1 blb1 wl14 vdda 0 bitcell
xcell0_15 bl0 blb0 wl15 vdda 0 bitcell
xcell1_15 bl1 blb1 wl15 vdda 0 bitcell

* estimated wire loads
xwire_bl0 bl0 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_blb0 blb0 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_bl1 bl1 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_blb1 blb1 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
xwire_wl0 wl0 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl1 wl1 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl2 wl2 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl3 wl3 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl4 wl4 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl5 wl5 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl6 wl6 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl7 wl7 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl8 wl8 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl9 wl9 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl10 wl10 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl11 wl11 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl12 wl12 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl13 wl13 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl14 wl14 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xwire_wl15 wl15 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

.control
save v(vdda) v(bl0) v(blb0) v(bl1) v(blb1)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcell0_{$row}.q) v(xcell0_{$row}.qb) v(xcell1_{$row}.q) v(xcell1_{$row}.qb)
end

* worst-case pull-ups
* The pull-up of each cell's node at 1 is drawn 3 sigma (3 x 23 mV) slow and aged by 40 mV.
* alter replaces the kit's delvto, which holds the corner shift and the mismatch draw, so each
* device's own value is read back and added to. A negative delvto raises the pFET's |Vth|.
let pullup_shift = -(3*0.023 + 0.040)
foreach column 0 1
  foreach row 0 2 4 6 8 10 12 14
    let kit = @m.xcell{$column}_{$row}.xpullup_qb.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xcell{$column}_{$row}.xpullup_qb.msky130_fd_pr__pfet_01v8[delvto] = kit + pullup_shift
  end
  foreach row 1 3 5 7 9 11 13 15
    let kit = @m.xcell{$column}_{$row}.xpullup_q.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xcell{$column}_{$row}.xpullup_q.msky130_fd_pr__pfet_01v8[delvto] = kit + pullup_shift
  end
end

* write cycles at 20 MHz, word n (row (n mod 32)/2, column n mod 2) from a clock edge at
* 20 us + n x 50 ns
* Words 0 to 31 write the inverse of the pattern (row k holds k mod 2) and words 32 to 63 the
* pattern itself, so every pattern write flips its cell whatever state the cell powered up in.
* The edges sit where the control block puts its own nodes at tt, 100 ps long: flop outputs at
* 0.45 ns, pre_access from 0.30 to 5.77 ns and wl_raw from 1.08 to 4.92 ns after the edge.
let supply = @vdd_supply[pwl]
let high = supply[5]
let words = 64
let address = 0*vector(2 + 4*words)
let row_bits = 0*vector(4*(2 + 4*words))
let data_bits = 0*vector(2 + 4*words)
let pulse = 0*vector(2 + 8*words)
let window = 0*vector(2 + 8*words)
let stride = length(address)
let word = 0
while word < words
  let edge = 20e-6 + word*50e-9
  let index = 2 + 4*word
  let address[index] = edge + 0.40e-9
  let address[index + 2] = edge + 0.50e-9
  let address[index + 3] = high*(word % 2)
  let data_bits[index] = address[index]
  let data_bits[index + 2] = address[index + 2]
  let data_bits[index + 3] = high*abs((floor(word/2) % 2) - (word lt 32))
  if word gt 0
    let address[index + 1] = address[index - 1]
    let data_bits[index + 1] = data_bits[index - 1]
  end
  let bit = 0
  while bit < 4
    let level = high*(floor(word/2^(bit + 1)) % 2)
    let row_bits[stride*bit + index] = address[index]
    let row_bits[stride*bit + index + 2] = address[index + 2]
    let row_bits[stride*bit + index + 3] = level
    if word gt 0
      let row_bits[stride*bit + index + 1] = row_bits[stride*bit + index - 1]
    end
    let bit = bit + 1
  end
  let index = 2 + 8*word
  let pulse[index] = edge + 1.03e-9
  let pulse[index + 2] = edge + 1.13e-9
  let pulse[index + 3] = high
  let pulse[index + 4] = edge + 4.87e-9
  let pulse[index + 5] = high
  let pulse[index + 6] = edge + 4.97e-9
  let window[index] = edge + 0.25e-9
  let window[index + 2] = edge + 0.35e-9
  let window[index + 3] = high
  let window[index + 4] = edge + 5.72e-9
  let window[index + 5] = high
  let window[index + 6] = edge + 5.82e-9
  let word = word + 1
end
alter @vaq0[pwl] = address
alter @vra0[pwl] = row_bits[0,stride - 1]
alter @vra1[pwl] = row_bits[stride,2*stride - 1]
alter @vra2[pwl] = row_bits[2*stride,3*stride - 1]
alter @vra3[pwl] = row_bits[3*stride,4*stride - 1]
alter @vdata[pwl] = data_bits
alter @vwl_raw[pwl] = pulse
alter @vpre_access[pwl] = window

set sensitivity_runs = ( 1e-18 1e-19 )
set decay_results = ( )
set error_results = ( )
set unflipped_results = ( )
foreach gmin_value $sensitivity_runs
  option gmin=$gmin_value
* 40 s holds the legal discharge at ss, 10.5 s, with a factor of almost four in hand
* The step limit stays at 50 ms, because ngspice drops a breakpoint that lies within 1e-10 of
* the step limit of another. At 1 s it lost the far corner of 100 ps edges, and the first step
* after such an edge covered the whole edge and more.
  tran 10n 40 0 50m

* highest node and largest node difference
  let highest = -1 + 0*v(vdda)
  let difference = 0*v(vdda)
  foreach column 0 1
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node = v(xcell{$column}_{$row}.q)
      let node_b = v(xcell{$column}_{$row}.qb)
      let highest = (highest + node + abs(highest - node))/2
      let highest = (highest + node_b + abs(highest - node_b))/2
      let split = abs(node - node_b)
      let difference = (difference + split + abs(difference - split))/2
    end
  end

* a node difference of 5 mV is an eighth of the 40 mV lobe difference that qualifies a cell
* for the power-up row, so the next ramp is decided by the cell and not by its old data
  meas tran node_below when highest=0.1 fall=last from=32u
  meas tran node_equal when difference=0.005 fall=last from=32u
  let decay_s = (node_below + node_equal + abs(node_below - node_equal))/2 - 32e-6
  set decay_results = ( $decay_results $&decay_s )

* written data, row k holds k mod 2
  meas tran written_rail find v(vdda) at=31u
  let run_errors = 0
  foreach column 0 1
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran written find v(xcell{$column}_{$row}.q) at=31u
      let run_errors = run_errors + abs((written gt written_rail/2) - ($row % 2))
    end
  end
  set error_results = ( $error_results $&run_errors )

* pattern writes that did not flip their cell
  let run_unflipped = 0
  foreach column 0 1
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let cycle_start = 20e-6 + (32 + 2*$row + $column)*50e-9
      let cycle_end = cycle_start + 50e-9
      meas tran start_rail find v(vdda) at=$&cycle_start
      meas tran start_node find v(xcell{$column}_{$row}.q) at=$&cycle_start
      meas tran end_node find v(xcell{$column}_{$row}.q) at=$&cycle_end
      let run_unflipped = run_unflipped + ((start_node gt start_rail/2) eq (end_node gt start_rail/2))
    end
  end
  set unflipped_results = ( $unflipped_results $&run_unflipped )
end

* the figures come from the run at 1e-19 S, and the run at 1e-18 S is its check
let first_decay_s = $decay_results[1]
let gmin_sensitivity_pct = 100*abs(decay_s - first_decay_s)/decay_s
print gmin_sensitivity_pct

let written_errors = $error_results[1] + $error_results[2]
print written_errors

let unflipped_writes = $unflipped_results[1] + $unflipped_results[2]
print unflipped_writes

* bitlines while held
let bitline_highest = (v(bl0) + v(blb0) + abs(v(bl0) - v(blb0)))/2
let bitline_highest = (bitline_highest + v(bl1) + abs(bitline_highest - v(bl1)))/2
let bitline_highest = (bitline_highest + v(blb1) + abs(bitline_highest - v(blb1)))/2
meas tran bitline_hold max bitline_highest from=33u
let bitline_hold_mv = bitline_hold*1e3

* decay and the legal count at a 100 kHz tester clock
* The count is the smallest whose discharge lasts twice the decay.
let decay_ms = decay_s*1e3
let node_below_ms = (node_below - 32e-6)*1e3
let needed_log2 = ceil(ln(2*decay_s/10e-6)/ln(2))
let discharge_log2 = (needed_log2 + abs(needed_log2))/2
let legal_time = 32e-6 + 10e-6*2^discharge_log2
meas tran difference_at_legal find difference at=$&legal_time
meas tran highest_at_legal find highest at=$&legal_time
let node_difference_mv = difference_at_legal*1e3
let node_highest_mv = highest_at_legal*1e3
print decay_ms node_below_ms discharge_log2 node_difference_mv node_highest_mv bitline_hold_mv
.endc
.end
