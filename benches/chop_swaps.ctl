* chop_swaps: swaps of the chopper phases against the clock phases
.control

* Count each phase's crossings after the start
let points = length(time)
let counted = time[1,points-1] gt count_from
let swaps = 0
let partial_swaps = 0
let pass = 0
foreach phase ch ch_n chb chb_n
  foreach level 0.1 0.5 0.9
    let above = v($phase) gt $level*supply
    let change = abs(above[1,points-1] - above[0,points-2]) * counted
    let crossings = floor(mean(change) * length(change) + 0.5)
    if pass eq 0
      let swaps = floor(crossings + 0.5)
    end
    let pass = pass + 1
    if abs(crossings - swaps) gt partial_swaps
      let partial_swaps = abs(crossings - swaps)
    end
  end
end

* Model the retiming and the divide-by-two from the clock edges
* The master latch takes the next state in p1 from the enable of that clock,
* and the slave passes it on at the fall of p2e after the next rising edge.
let clock_count = floor((sim_end - clock_start) / period)
let state = 0
let enable = 0
let held = 0
let sampled = 0
let swaps_expected = 0
let edge = 1
while edge le clock_count
  meas tran edge_time when v(clk)=$&half rise=$&edge > /dev/null
  meas tran chop_level find v(chop) at=$&edge_time > /dev/null
  let next = held
  let enable = sampled
  let sampled = chop_level gt half
  let held = enable and not next
  if next ne state
    if edge_time gt count_from
      let swaps_expected = swaps_expected + 1
    end
  end
  let state = next
  let edge = edge + 1
end

* Time each swap against p2e
let gap_ns = 1e3
let swap_after_p2e_ns = 1e3
let p1_left_ns = 1e3
let before_p1_ns = 1e3
let swaps_in_p2 = 0
let doubled_swaps = 0
let previous_on = 0
let timed = swaps
if partial_swaps gt 0
  let timed = 0
end
let swap = 1
while swap le timed
  foreach phase ch ch_n chb chb_n
    meas tran low_$phase when v($phase)=$&low_level cross=$&swap td=$&count_from > /dev/null
    meas tran high_$phase when v($phase)=$&high_level cross=$&swap td=$&count_from > /dev/null
    let first_$phase = (low_$phase + high_$phase - abs(low_$phase - high_$phase)) / 2
    let last_$phase = (low_$phase + high_$phase + abs(low_$phase - high_$phase)) / 2
  end
  let straight_first = (first_ch + first_ch_n - abs(first_ch - first_ch_n)) / 2
  let straight_last = (last_ch + last_ch_n + abs(last_ch - last_ch_n)) / 2
  let crossed_first = (first_chb + first_chb_n - abs(first_chb - first_chb_n)) / 2
  let crossed_last = (last_chb + last_chb_n + abs(last_chb - last_chb_n)) / 2
  let swap_start = (straight_first + crossed_first - abs(straight_first - crossed_first)) / 2
  let swap_end = (straight_last + crossed_last + abs(straight_last - crossed_last)) / 2

  * Take the gap from the pair that leaves to the pair that arrives
  meas tran ch_after find v(ch) at=$&swap_end > /dev/null
  if ch_after gt half
    let gap = straight_first - crossed_last
  else
    let gap = crossed_first - straight_last
  end
  if gap * 1e9 lt gap_ns
    let gap_ns = gap * 1e9
  end

  * Find the last fall of p2e before the swap, or the next one if p2e is still on
  meas tran p2e_start find v(p2e) at=$&swap_start > /dev/null
  meas tran p2eb_start find v(p2eb) at=$&swap_start > /dev/null
  meas tran p2e_end find v(p2e) at=$&swap_end > /dev/null
  meas tran p2eb_end find v(p2eb) at=$&swap_end > /dev/null
  let window = swap_start - period
  if (p2e_start gt low_level) or (p2eb_start lt high_level)
    let swaps_in_p2 = swaps_in_p2 + 1
    meas tran p2e_off when v(p2e)=$&low_level fall=1 td=$&swap_start > /dev/null
    meas tran p2eb_off when v(p2eb)=$&high_level rise=1 td=$&swap_start > /dev/null
  else
    meas tran p2e_off when v(p2e)=$&low_level fall=LAST from=$&window to=$&swap_start > /dev/null
    meas tran p2eb_off when v(p2eb)=$&high_level rise=LAST from=$&window to=$&swap_start > /dev/null
    if (p2e_end gt low_level) or (p2eb_end lt high_level)
      let swaps_in_p2 = swaps_in_p2 + 1
    end
  end
  let off = (p2e_off + p2eb_off + abs(p2e_off - p2eb_off)) / 2
  if (swap_start - off) * 1e9 lt swap_after_p2e_ns
    let swap_after_p2e_ns = (swap_start - off) * 1e9
  end

  * Find the rise of p1 that follows the swap
  meas tran p1_on when v(p1)=$&low_level rise=1 td=$&swap_start > /dev/null
  if (p1_on - swap_end) * 1e9 lt before_p1_ns
    let before_p1_ns = (p1_on - swap_end) * 1e9
  end

  * Find the next rise of p2e after the swap has settled
  meas tran p2e_on when v(p2e)=$&low_level rise=1 td=$&swap_end > /dev/null
  meas tran p2eb_on when v(p2eb)=$&high_level fall=1 td=$&swap_end > /dev/null
  let on = (p2e_on + p2eb_on - abs(p2e_on - p2eb_on)) / 2
  if (on - swap_end) * 1e9 lt p1_left_ns
    let p1_left_ns = (on - swap_end) * 1e9
  end

  * Count a swap with no p2 since the one before as doubled
  if swap gt 1
    if previous_on gt swap_start
      let doubled_swaps = doubled_swaps + 1
    end
  end
  let previous_on = on
  let swap = swap + 1
end
.endc
.end
