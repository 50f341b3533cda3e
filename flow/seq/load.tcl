# the routed design with its parasitics, on the corner's Liberty
foreach lib $::env(SEQ_LIBS) {
  read_liberty $lib
}
read_verilog $::env(SEQ_RESULTS)/6_final.v
link_design seq
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
