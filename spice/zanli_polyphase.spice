* ==============================================================================
* zanli_polyphase.spice  macro top: core and sequencer
* ==============================================================================
* zp_seq is a synthesised sequencer in kit standard cells. Until its netlist
* exists this top is not simulated; the benches drive zp_core's dl_rst instead.

.include zp_core.spice

.subckt zanli_polyphase vdd vss inp inn outp outn clk pd dac_clk valid
xcore  vdd vss inp inn outp outn clk pd dl_rst dac_clk bias_ok zp_core
xseq   vdd vss dac_clk pd bias_ok dl_rst valid zp_seq
.ends zanli_polyphase
