* gribuf core: the analog blocks, the feedback capacitor, the logic's drivers and estimated wire loads

.subckt gribuf_core vdd vddd vss ibias vref bus out rst sel rfsh trim cmp_clk half
+ code5 code4 code3 code2 code1 code0 cmp

* bias, OTA and switches
xbias vdd vss ibias vbp vcn vcnr vcpr iref bias
xota vdd vss vref sum out vbp vcn vcnr vcpr rfsh_h rfsh_hb fn fp ota
xswitch vdd vss out sum bus vref rst_h rst_hb sel_h sel_hb trim_h trim_hb tgate

* feedback capacitor, bottom plate on out
xcf sum out cap_cmim w=36.5u l=36.5u m=1

* trim DAC and comparator
xdac vdd vss iref fn fp d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b half_h half_hb dac6
xcmp vdd vss cmp_clk_h out vref cmp_p cmp_n strongarm
xcmpdn vdd vddd vss cmp_p cmp lsdn
* the unused latch side sees the same load as the used one
xcmpdummy vdd vddd vss cmp_n cmp_nc lsdn

* Logic output drivers, one kit buffer a line. They stand for the sequencer's output cells and
* are kept here so that every deck of the core, driven from sources or from the logic, has them.
xdrvrst rst_d rst vddd vss sg13g2_buf_1
xdrvsel sel_d sel vddd vss sg13g2_buf_1
xdrvrfsh rfsh_d rfsh vddd vss sg13g2_buf_1
xdrvtrim trim_d trim vddd vss sg13g2_buf_1
xdrvcmp cmp_clk_d cmp_clk vddd vss sg13g2_buf_1
xdrvhalf half_d half vddd vss sg13g2_buf_1
xdrvd0 code0_d code0 vddd vss sg13g2_buf_1
xdrvd1 code1_d code1 vddd vss sg13g2_buf_1
xdrvd2 code2_d code2 vddd vss sg13g2_buf_1
xdrvd3 code3_d code3 vddd vss sg13g2_buf_1
xdrvd4 code4_d code4 vddd vss sg13g2_buf_1
xdrvd5 code5_d code5 vddd vss sg13g2_buf_1

* level shifters to the switch, DAC and comparator gates
xlsrst vddd vdd vss rst_d rst_h rst_hb lsup
xlssel vddd vdd vss sel_d sel_h sel_hb lsup
xlsrfsh vddd vdd vss rfsh_d rfsh_h rfsh_hb lsup
xlstrim vddd vdd vss trim_d trim_h trim_hb lsup
xlscmp vddd vdd vss cmp_clk_d cmp_clk_h cmp_clk_hb lsup
xlshalf vddd vdd vss half_d half_h half_hb lsup
xlsd0 vddd vdd vss code0_d d0 d0b lsup
xlsd1 vddd vdd vss code1_d d1 d1b lsup
xlsd2 vddd vdd vss code2_d d2 d2b lsup
xlsd3 vddd vdd vss code3_d d3 d3b lsup
xlsd4 vddd vdd vss code4_d d4 d4b lsup
xlsd5 vddd vdd vss code5_d d5 d5b lsup

* Estimated wire loads between blocks, at 0.1 fF a micrometre of run, with the runs taken from
* the core's floorplan sketch in the design notes (wire loads between blocks). They go once the
* core is drawn and extracted.

* summing node, bus and output, and the bottom plate of the feedback capacitor, which its model lacks
cwsum sum vss 100f
cwbus bus vss 200f
cwout out vss 500f
cbpcf out vss 200f

* DAC to the OTA's folding nodes, 60 um each
cwfn fn vss 6f
cwfp fp vss 6f

* bias bank to the OTA, 80 um each, and to the DAC, 100 um
cwvbp vbp vss 8f
cwvcn vcn vss 8f
cwvcnr vcnr vss 8f
cwvcpr vcpr vss 8f
cwiref iref vss 10f

* drivers to the shifter row, 80 um each
cwrst rst_d vss 8f
cwsel sel_d vss 8f
cwrfsh rfsh_d vss 8f
cwtrim trim_d vss 8f
cwcmpclk cmp_clk_d vss 8f
cwhalf half_d vss 8f
cwd0 code0_d vss 8f
cwd1 code1_d vss 8f
cwd2 code2_d vss 8f
cwd3 code3_d vss 8f
cwd4 code4_d vss 8f
cwd5 code5_d vss 8f

* shifted switch gates to the switches, 150 um each, and the refresh to the OTA, 120 um each
cwrsth rst_h vss 15f
cwrsthb rst_hb vss 15f
cwselh sel_h vss 15f
cwselhb sel_hb vss 15f
cwtrimh trim_h vss 15f
cwtrimhb trim_hb vss 15f
cwrfshh rfsh_h vss 12f
cwrfshhb rfsh_hb vss 12f

* shifted code and half-step lines to the DAC at the far side of the OTA, 200 um each
cwd0h d0 vss 20f
cwd0hb d0b vss 20f
cwd1h d1 vss 20f
cwd1hb d1b vss 20f
cwd2h d2 vss 20f
cwd2hb d2b vss 20f
cwd3h d3 vss 20f
cwd3hb d3b vss 20f
cwd4h d4 vss 20f
cwd4hb d4b vss 20f
cwd5h d5 vss 20f
cwd5hb d5b vss 20f
cwhalfh half_h vss 20f
cwhalfhb half_hb vss 20f

* comparator clock, 150 um, its outputs to the down shifters, 50 um each, and the decision to the logic, 80 um
cwcmpclkh cmp_clk_h vss 15f
cwcmpp cmp_p vss 5f
cwcmpn cmp_n vss 5f
cwcmp cmp vss 8f
.ends gribuf_core
