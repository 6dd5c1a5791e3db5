* binary search for the bitline split at which the decision flips
* needs sources vbl_source and vblb_source, the latch difference v(margin), supply v(vdd),
* and the variables search_common, search_range and search_level (volts) and search_stop (seconds)
* Each step stops as soon as the latch difference passes search_level, so the
* decision window can be long without slowing the steps far from threshold.
* A step in which the outputs never part by half the supply is undecided and
* stops the run.
let search_range = $search_range
let search_negative = -search_range
set search_low = $&search_negative
set search_high = $search_range
repeat 11
  let search_middle = ($search_low + $search_high) / 2
  set search_split = $&search_middle
  let search_bl = $search_common + search_middle / 2
  let search_blb = $search_common - search_middle / 2
  alter vbl_source dc = $&search_bl
  alter vblb_source dc = $&search_blb
  stop when v(margin) > $search_level
  stop when v(margin) < -$search_level
  tran 2p $search_stop
  delete all
  let search_above = vecmax(v(margin)) / vecmax(v(vdd))
  let search_below = vecmin(v(margin)) / vecmax(v(vdd))
  if search_above > 0.5 and search_below < -0.5
    echo "offset_search: both outputs fell at split $search_split"
    quit 1
  end
  if search_above < 0.5 and search_below > -0.5
    echo "offset_search: undecided at split $search_split"
    quit 1
  end
  if search_above > 0.5
    set search_high = $search_split
  else
    set search_low = $search_split
  end
end
let search_offset = ($search_low + $search_high) / 2
let search_edge = 0.995 * $search_range

* with search_clip set, a threshold outside the range sets search_outside to 1 and
* returns the nearer edge, so that the deck can print a failing figure itself
if abs(search_offset) > search_edge
  if $?search_clip
    set search_outside = 1
    if search_offset > 0
      let search_offset = $search_range
    else
      let search_offset = -$search_range
    end
  else
    echo "offset_search: threshold outside the search range"
    quit 1
  end
else
  set search_outside = 0
end
set search_result = $&search_offset
