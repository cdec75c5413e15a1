* popmix top: leaf cells and estimated wire loads

* estimated wire loads of the blocks not drawn
.subckt popmix_lo_chain_wires php phn vss
cphp php vss 8f
cphn phn vss 8f
.ends popmix_lo_chain_wires

.subckt popmix_trim_dac_wires bbp bbn vss
cbbp bbp vss 15f
cbbn bbn vss 15f
.ends popmix_trim_dac_wires

.subckt popmix_comparator_wires cmp vss
ccmp cmp vss 10f
.ends popmix_comparator_wires

.subckt popmix rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd vss

* lo path
xlochain lo_in_p lo_in_n php phn vdd vss popmix_lo_chain
xlofinal php phn lop lon vdd vss popmix_lo_final
xquad rfp rfn lop lon bbp bbn vss popmix_switch_quad

* baseband
xbb bbp bbn outp outn vss popmix_baseband
xota bbp bbn outp outn vcm iota vdd vss popmix_ota
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh bbp bbn itrim vdd vss popmix_trim_dac
xcmp outp outn cmp_clk cmp vdd vss popmix_comparator
xbias ibias vcm iota itrim vdd vss popmix_bias

* wires
xwchain php phn vss popmix_lo_chain_wires
xwtrim bbp bbn vss popmix_trim_dac_wires
xwcmp cmp vss popmix_comparator_wires
.ends popmix
