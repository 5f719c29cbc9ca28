* sense row, bit 0 through its mux: offset and residual after an opposite decision and a 2 ns reset, and offset, delay and level after a long idle from either rail
* the row's own level; a configuration that lists the drawn row supplies it in place of this one
.include netlist/sense_row.sp
.include bench/sense_fixture.sp

* every amplifier output starts at a rail for the idle runs, as an .ic on it would: the .ic holds a start
* node at its rail through the operating point, and the search sets that rail's resistor to 1 ohm; a start
* node has no other connection, so no current flows in its resistor once the transient runs
Rhigh_outp0 outp0 high_outp0 1e12
Rlow_outp0 outp0 low_outp0 1e12
Rhigh_outn0 outn0 high_outn0 1e12
Rlow_outn0 outn0 low_outn0 1e12
Rhigh_outp1 outp1 high_outp1 1e12
Rlow_outp1 outp1 low_outp1 1e12
Rhigh_outn1 outn1 high_outn1 1e12
Rlow_outn1 outn1 low_outn1 1e12
Rhigh_outp2 outp2 high_outp2 1e12
Rlow_outp2 outp2 low_outp2 1e12
Rhigh_outn2 outn2 high_outn2 1e12
Rlow_outn2 outn2 low_outn2 1e12
Rhigh_outp3 outp3 high_outp3 1e12
Rlow_outp3 outp3 low_outp3 1e12
Rhigh_outn3 outn3 high_outn3 1e12
Rlow_outn3 outn3 low_outn3 1e12
.ic v(high_outp0)={vdd} v(low_outp0)=0 v(high_outn0)={vdd} v(low_outn0)=0
+ v(high_outp1)={vdd} v(low_outp1)=0 v(high_outn1)={vdd} v(low_outn1)=0
+ v(high_outp2)={vdd} v(low_outp2)=0 v(high_outn2)={vdd} v(low_outn2)=0
+ v(high_outp3)={vdd} v(low_outp3)=0 v(high_outn3)={vdd} v(low_outn3)=0

* time marks for the delay runs: a breakpoint every 25 ps through the decision, which the search places
Vmarks marks 0 PWL(0 0)
Rmarks marks 0 1k

.control
let modes = 3
.endc
.include bench/sense_search.sp
.end
