.control
set num_threads=1
save v(outp0) v(outn0) v(sae)
setplot const

let vdd = @vsupply[dc]
let vcm = vdd - 0.05
let tenth = 0.1 * vdd
let half = 0.5 * vdd
let big = vdd / 8
let small = vdd / 64
let resolution = 0.1m
let readings = 100p + 50p * vector(16)
let limit = 16
let base_true = @vbt[pwl]
let base_comp = @vbc[pwl]

let worst = 0
let present = vector(16)
let lower = vector(16)
let upper = vector(16)
let earlier = vector(16)
let split_earlier = 0
let verdict_earlier = 0
let mode = 0
while mode < modes

  * idle from either rail: each output held at vdd for mode 1 and at vss for mode 2 until the transient starts
  if mode = 1
    alter @vsaen[pwl] = [ 0 0 200n 0 200.1n $&vdd ]
    alter @vpreb[pwl] = [ 0 0 199.3n 0 199.4n $&vdd ]
    foreach output outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
      alter rhigh_$output 1
    end
  end
  if mode = 2
    foreach output outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
      alter rhigh_$output 1e12
      alter rlow_$output 1
    end
  end

  * the first trial is at zero, as in a bisection of the starting bracket
  let low = -0.04
  let high = 0.04
  let have_low = 0
  let have_high = 0
  let have_earlier = 0
  let split = 0
  let trials = 0
  let moved = 0
  let repeats = 0
  let delay_low = 0
  let delay_high = 0
  let rate_low = 0
  let rate_high = 0
  let delay_earlier = 0
  let rate_earlier = 0
  while (high - low > 1.001 * resolution) & (trials < limit)

    if mode = 0
      let previous = -0.1
      if split < 0
        let previous = 0.1
      end
      let shape_true = base_true
      let shape_comp = base_comp
      let shape_true[5] = vcm + previous / 2
      let shape_true[7] = vcm + previous / 2
      let shape_true[13] = vcm + split / 2
      let shape_comp[5] = vcm - previous / 2
      let shape_comp[7] = vcm - previous / 2
      let shape_comp[13] = vcm - split / 2
      alter @vbt[pwl] = shape_true
      alter @vbc[pwl] = shape_comp
      tran 5p 5.4n 0 100p
      meas tran edge when v(sae)=$&tenth rise=2
      let residue = v(outp0) - v(outn0)
      meas tran left find residue at=$&edge
      meas tran decided find residue at=5.35n
      let finish = 5.35n
      if abs(left) > worst
        let worst = abs(left)
      end
    else
      let level_true = vcm + split / 2
      let level_comp = vcm - split / 2
      alter @vbt[pwl] = [ 0 $&vdd 199.3n $&vdd 199.5n $&level_true ]
      alter @vbc[pwl] = [ 0 $&vdd 199.3n $&vdd 199.5n $&level_comp ]
      tran 10p 201.2n 0 10n
      meas tran edge when v(sae)=$&tenth rise=1
      let residue = v(outp0) - v(outn0)
      meas tran decided find residue at=201.15n
      let finish = 201.15n
    end

    * time from the sae edge to a decision of vdd/8, and the regeneration time constant on the way
    let verdict = -1
    if decided > 0
      let verdict = 1
    end
    let grown = verdict * residue
    meas tran top max grown from=$&edge to=$&finish
    let delay_now = finish - edge
    let rate_now = 0
    if top > big
      meas tran time_big when grown=$&big cross=LAST
      meas tran time_small when grown=$&small cross=LAST
      let delay_now = time_big - edge
      if time_small < time_big
        let rate_now = (time_big - time_small) / ln(8)
      end
    end

    * output difference early in the decision, for a trial that stays below vdd/8
    let index = 0
    while index < length(readings)
      let moment = edge + readings[index]
      if moment > finish
        let moment = finish
      end
      meas tran reading find residue at=$&moment
      let present[index] = reading
      let index = index + 1
    end

    if verdict = moved
      let repeats = repeats + 1
    else
      let repeats = 0
    end
    let moved = verdict
    if verdict > 0
      let high = split
      let delay_high = delay_now
      let rate_high = rate_now
      let upper = present
      let have_high = 1
    else
      let low = split
      let delay_low = delay_now
      let rate_low = rate_now
      let lower = present
      let have_low = 1
    end

    * next estimate from the two trials nearest the flip point on either side, or else the last two.
    * Near the flip point the distance to it falls as exp(-delay/rate); where a trial stayed below
    * vdd/8, a straight line through the latest readings that agree with both decisions serves
    let estimate = (low + high) / 2
    let valid = 0
    if (have_low = 1) & (have_high = 1)
      let split_a = low
      let split_b = high
      let delay_a = delay_low
      let delay_b = delay_high
      let rate_a = rate_low
      let rate_b = rate_high
      let reading_a = lower
      let reading_b = upper
      let sign_a = -1
      let sign_b = 1
      let across = 1
      let valid = 1
    else
      if have_earlier = 1
        let split_a = split_earlier
        let split_b = split
        let delay_a = delay_earlier
        let delay_b = delay_now
        let rate_a = rate_earlier
        let rate_b = rate_now
        let reading_a = earlier
        let reading_b = present
        let sign_a = verdict_earlier
        let sign_b = verdict
        let across = 0
        let valid = 1
      else
        let estimate = split - verdict * 0.004
      end
    end
    if valid = 1
      if (rate_a > 0) & (rate_b > 0)
        let ratio = exp(2 * (delay_b - delay_a) / (rate_a + rate_b))
        if across = 1
          let estimate = split_a + (split_b - split_a) * ratio / (1 + ratio)
        else
          if abs(1 - ratio) > 0.01
            let estimate = (split_a - split_b * ratio) / (1 - ratio)
          end
        end
      else
        let index = length(readings) - 1
        let found = 0
        while (index >= 0) & (found = 0)
          let slope = (reading_b[index] - reading_a[index]) / (split_b - split_a)
          if (abs(reading_a[index]) < big) & (abs(reading_b[index]) < big) & (slope > 0) & (reading_a[index] * sign_a > 0) & (reading_b[index] * sign_b > 0)
            let estimate = split_a - reading_a[index] / slope
            let found = 1
          end
          let index = index - 1
        end
      end
    end

    * an extrapolation goes at most twice the last step, and a bracket whose same end moved three
    * times running is halved
    if (have_earlier = 1) & ((have_low = 0) | (have_high = 0))
      let reach = 2 * abs(split - split_earlier) + resolution
      if abs(estimate - split) > reach
        let estimate = split - verdict * reach
      end
    end
    if (estimate <= low) | (estimate >= high) | ((repeats >= 2) & (have_low = 1) & (have_high = 1))
      let estimate = (low + high) / 2
    end

    * next split: one resolution from a near end of the bracket, else half of one beside the estimate
    let split_earlier = split
    let delay_earlier = delay_now
    let rate_earlier = rate_now
    let verdict_earlier = verdict
    let earlier = present
    let have_earlier = 1
    if estimate - low < resolution
      let split = low + resolution
    else
      if high - estimate < resolution
        let split = high - resolution
      else
        if high - estimate > estimate - low
          let split = estimate + resolution / 2
        else
          let split = estimate - resolution / 2
        end
      end
    end
    let trials = trials + 1
    setplot const
    destroy all
  end

  * a search that runs out of trials prints nothing, and its rows fail
  let converged = 0
  if high - low <= 1.001 * resolution
    let converged = 1
  end
  let offset = 500 * (low + high)
  if mode = 0
    if converged = 1
      let residual = 1000 * worst
      echo "offset_mv = $&offset"
      echo "residual_mv = $&residual"
    end
  else

    * delay and level with a 50 mV split, and time marks through the whole decision for this run alone
    let marks = vector(82) * 0
    let index = 0
    while index < 41
      let marks[2 * index] = 200n + 25p * index
      let index = index + 1
    end
    alter @vmarks[pwl] = marks
    let level_true = vcm + 0.025
    let level_comp = vcm - 0.025
    alter @vbt[pwl] = [ 0 $&vdd 199.3n $&vdd 199.5n $&level_true ]
    alter @vbc[pwl] = [ 0 $&vdd 199.3n $&vdd 199.5n $&level_comp ]
    tran 10p 201.2n 0 10n
    let difference = v(outp0) - v(outn0)
    let common = 0.5 * (v(outp0) + v(outn0)) - half
    meas tran enable when v(sae)=$&half rise=1
    meas tran level find common at=199.9n
    meas tran peak max difference from=$&enable to=201.2n
    * an output pair that never separates reports the whole window as its delay
    let delay = 1e12 * (201.2e-9 - enable)
    if peak > half
      meas tran resolved when difference=$&half rise=1 from=$&enable
      let delay = 1e12 * (resolved - enable)
    end
    let level = 1000 * level
    if converged = 1
      if mode = 1
        echo "offset_vdd_mv = $&offset"
        echo "delay_vdd_ps = $&delay"
        echo "level_vdd_mv = $&level"
      else
        echo "offset_vss_mv = $&offset"
        echo "delay_vss_ps = $&delay"
        echo "level_vss_mv = $&level"
      end
    end
    setplot const
    destroy all
    alter @vmarks[pwl] = [ 0 0 ]
  end
  let mode = mode + 1
end
.endc
