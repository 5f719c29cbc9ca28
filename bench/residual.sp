* sense row residual, bit 0 through its mux: output difference at the next sae after an opposite decision of either sign and a 2 ns reset
* the row's own level; a configuration that lists the drawn row supplies it in place of this one
.include netlist/sense_row.sp
.include bench/sense_fixture.sp

.control
set num_threads=1
save v(outp0) v(outn0) v(sae)
setplot const
let vdd = @vsupply[dc]
let vcm = vdd - 0.05
let tenth = 0.1 * vdd
let shape_true = @vbt[pwl]
let shape_comp = @vbc[pwl]
let worst = 0
let previous = -0.1
while previous < 0.2
  let shape_true[5] = vcm + previous / 2
  let shape_true[7] = vcm + previous / 2
  let shape_comp[5] = vcm - previous / 2
  let shape_comp[7] = vcm - previous / 2
  alter @vbt[pwl] = shape_true
  alter @vbc[pwl] = shape_comp
  tran 5p 5.4n 0 100p
  meas tran edge when v(sae)=$&tenth rise=2
  let residue = v(outp0) - v(outn0)
  meas tran left find residue at=$&edge
  if abs(left) > worst
    let worst = abs(left)
  end
  setplot const
  destroy all
  let previous = previous + 0.2
end
let residual = 1000 * worst
echo "residual_mv = $&residual"
.endc
.end
