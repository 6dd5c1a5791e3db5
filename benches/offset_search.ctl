* binary search for the bitline split at which the decision flips
* needs sources vbl_source and vblb_source, outputs v(outp) and v(outn), supply v(vdd),
* and the variables search_common (volts) and search_stop (seconds)
* state is kept in variables because each tran makes a new plot
set search_low = -0.06
set search_high = 0.06
repeat 11
  let search_middle = ($search_low + $search_high) / 2
  set search_split = $&search_middle
  let search_bl = $search_common + search_middle / 2
  let search_blb = $search_common - search_middle / 2
  alter vbl_source dc = $&search_bl
  alter vblb_source dc = $&search_blb
  tran 2p $search_stop
  let search_last = length(time) - 1
  let search_margin = v(outp)[search_last] - v(outn)[search_last]
  let search_swing = abs(search_margin) / v(vdd)[search_last]
  if search_swing < 0.5
    echo "offset_search: undecided at split $search_split"
    quit 1
  end
  if search_margin > 0
    set search_high = $search_split
  else
    set search_low = $search_split
  end
end
let search_offset = ($search_low + $search_high) / 2
if search_offset > 0.0599
  echo "offset_search: threshold above the search range"
  quit 1
end
if search_offset < -0.0599
  echo "offset_search: threshold below the search range"
  quit 1
end
set search_result = $&search_offset
