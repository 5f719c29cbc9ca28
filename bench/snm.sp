cell read static noise margin, butterfly of two opened half-cells
* Each copy has one storage node forced, which opens its loop and leaves the other half loaded by its access
* device and a bitline at VDD. One source sweeps both copies. With mismatch the two halves come from different
* copies, which is the same statistics but not one physical cell.
X1 vdd vdd vdd vdd 0 bitcell
X2 vdd vdd vdd vdd 0 bitcell
Vdd vdd 0 {vdd}
Vforce1 x1.q 0 0
Vforce2 x2.qb x1.q 0

.control
op
let top = v(vdd)
dc Vforce1 0 $&top 0.005

* curves in the (q, qb) plane, on lines qb = q + c
let sweep = v(x1.q)
let n = length(sweep)
let ca = v(x1.qb) - sweep
let ta = sweep
let cb = sweep - v(x2.q)
let tb = v(x2.q)

* The square's corners lie on one line of slope 1, so the gap between the curves along a line is its side.
* Walking c upward, a gap counts for the upper lobe only after a gap of the lower lobe and the reverse,
* which drops the tails beyond the stable points and gives no margin to a monostable cell.
let upper = 0
let lower = 0

* first curve, c rising as i falls
let below = 0
let pending = 0
let j = 0
let i = n - 1
while i >= 0
  let c = ca[i]
  while j < n - 2 and cb[j + 1] < c
    let j = j + 1
  end
  if c >= cb[0] and c <= cb[n - 1]
    let gap = ta[i] - (tb[j] + (c - cb[j]) / (cb[j + 1] - cb[j]) * (tb[j + 1] - tb[j]))
    if gap < 0
      let below = 1
      if -gap > pending
        let pending = -gap
      end
    end
    if gap > 0
      if pending > lower
        let lower = pending
      end
      if below > 0 and gap > upper
        let upper = gap
      end
    end
  end
  let i = i - 1
end

* second curve, c rising as j rises
let below = 0
let pending = 0
let i = n - 1
let j = 0
while j < n
  let c = cb[j]
  while i > 1 and ca[i - 1] < c
    let i = i - 1
  end
  if c >= ca[n - 1] and c <= ca[0]
    let gap = ta[i] + (c - ca[i]) / (ca[i - 1] - ca[i]) * (ta[i - 1] - ta[i]) - tb[j]
    if gap < 0
      let below = 1
      if -gap > pending
        let pending = -gap
      end
    end
    if gap > 0
      if pending > lower
        let lower = pending
      end
      if below > 0 and gap > upper
        let upper = gap
      end
    end
  end
  let j = j + 1
end

let upper_mv = upper * 1000
let lower_mv = lower * 1000
let rsnm_mv = upper_mv
if lower_mv < upper_mv
  let rsnm_mv = lower_mv
end
echo "lobe_upper_mv = $&upper_mv"
echo "lobe_lower_mv = $&lower_mv"
echo "rsnm_mv = $&rsnm_mv"
.endc
.end
