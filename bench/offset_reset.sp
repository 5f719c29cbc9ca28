* sense row offset and residual, bit 0 through its mux, each trial after an opposite decision and a 2 ns reset
* the row's own level; a configuration that lists the drawn row supplies it in place of this one
.include netlist/sense_row.sp
.include bench/sense_fixture.sp

.control
let modes = 1
.endc
.include bench/sense_search.sp
.end
