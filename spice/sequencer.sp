* access sequencer, rtl/seq.sv compiled by verilator (make cosim) and run in d_cosim
.subckt sequencer CLK RSTN CE WE A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 WLEN RDEN WP AWAKE RA3 RA2
+ RA1 RA0 CS3 CS2 CS1 CS0 WD3 WD2 WD1 WD0 VDD VSS

* include this file from the deck rather than listing it as a library cell, because signoff
* substitutes $ROOT only in decks and the files they include

* delays from the routed design of flow/seq at the slow Liberty corner (1.08 V, 125 C) with the
* 5% late derate, as printed by scripts/seq_flow.py: the d_cosim delay is cosim_delay_ns, and the
* strobe gate's rise and fall delays are strobe_rise_delay_ns and strobe_fall_delay_ns
* they bring the buses (RA, CS, WD) and the strobes to the output buffers at their latest routed
* arrival after the clock edge, with the 1 ps adc bridge and half the 0.1 ns dac ramp taken off
* the strobes rise 0.18 ns after the buses here. c2_margin_ns of the same script holds the earliest
* strobe against the latest bus
* setup and hold are not modelled, so inputs must not move near a clock edge

* input bridges
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(CE VSS) %vd(WE VSS) %vd(A5 VSS) %vd(A4 VSS) %vd(A3 VSS)
+ %vd(A2 VSS) %vd(A1 VSS) %vd(A0 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)]
+ [clk_d rstn_d ce_d we_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* logic
aseq [clk_d rstn_d ce_d we_d a5_d a4_d a3_d a2_d a1_d a0_d d3_d d2_d d1_d d0_d]
+ [awake_d pre_n_q wlen_q rden_q wp_q ra3_d ra2_d ra1_d ra0_d cs3_d cs2_d cs1_d cs0_d wd3_d wd2_d wd1_d wd0_d]
+ seq_logic
.model seq_logic d_cosim(simulation="$ROOT/build/cosim/seq_cosim.so" delay=0.681n)

* strobe gates; PRE_N is the same signal as WLEN, so it takes WLEN's gate and buffer
awlen wlen_q wlen_d seq_strobe
arden rden_q rden_d seq_strobe
awp wp_q wp_d seq_strobe
.model seq_strobe d_buffer(rise_delay=0.179n fall_delay=0.127n input_load=0)

* output bridges
aout [awake_d wlen_d rden_d wp_d ra3_d ra2_d ra1_d ra0_d cs3_d cs2_d cs1_d cs0_d wd3_d wd2_d wd1_d wd0_d]
+ [%vd(awake_a VSS) %vd(wlen_a VSS) %vd(rden_a VSS) %vd(wp_a VSS) %vd(ra3_a VSS) %vd(ra2_a VSS)
+ %vd(ra1_a VSS) %vd(ra0_a VSS) %vd(cs3_a VSS) %vd(cs2_a VSS) %vd(cs1_a VSS) %vd(cs0_a VSS)
+ %vd(wd3_a VSS) %vd(wd2_a VSS) %vd(wd1_a VSS) %vd(wd0_a VSS)] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=0.1n t_fall=0.1n)

* output drivers, buf_2 on RDEN and WP because each fans out to 16 column slices
XWLEN WLEN wlen_a VDD VSS sg13g2_buf_1
XAWAKE AWAKE awake_a VDD VSS sg13g2_buf_1
XRDEN RDEN rden_a VDD VSS sg13g2_buf_2
XWP WP wp_a VDD VSS sg13g2_buf_2
XRA3 RA3 ra3_a VDD VSS sg13g2_buf_1
XRA2 RA2 ra2_a VDD VSS sg13g2_buf_1
XRA1 RA1 ra1_a VDD VSS sg13g2_buf_1
XRA0 RA0 ra0_a VDD VSS sg13g2_buf_1
XCS3 CS3 cs3_a VDD VSS sg13g2_buf_1
XCS2 CS2 cs2_a VDD VSS sg13g2_buf_1
XCS1 CS1 cs1_a VDD VSS sg13g2_buf_1
XCS0 CS0 cs0_a VDD VSS sg13g2_buf_1
XWD3 WD3 wd3_a VDD VSS sg13g2_buf_1
XWD2 WD2 wd2_a VDD VSS sg13g2_buf_1
XWD1 WD1 wd1_a VDD VSS sg13g2_buf_1
XWD0 WD0 wd0_a VDD VSS sg13g2_buf_1

.ends
