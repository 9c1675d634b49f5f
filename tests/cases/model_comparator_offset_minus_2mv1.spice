* Ideal comparator and shifters, the comparator tripping at inp - inn = -2.1 mV
.subckt strongarm vdd vss clk inp inn outp outn
boutp outp vss v = v(clk,vss) > v(vdd,vss)/2 ? v(vdd,vss)*(v(inp,inn) > -2.1m) : 0
boutn outn vss v = v(clk,vss) > v(vdd,vss)/2 ? v(vdd,vss)*(1 - (v(inp,inn) > -2.1m)) : 0
.ends strongarm

.subckt lsup vddd vdd vss in out outb
bout out vss v = v(in,vss) > v(vddd,vss)/2 ? v(vdd,vss) : 0
boutb outb vss v = v(in,vss) > v(vddd,vss)/2 ? 0 : v(vdd,vss)
.ends lsup

.subckt lsdn vdd vddd vss in out
bout out vss v = v(in,vss) > v(vdd,vss)/2 ? v(vddd,vss) : 0
.ends lsdn
