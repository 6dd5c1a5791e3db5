offset search on an ideal comparator with a known threshold
* THRESHOLD is replaced by the test; MODE picks a healthy or an undecided output;
* CLIP becomes a line that sets search_clip, or nothing
.param threshold=THRESHOLD
vvdd vdd 0 1.2
vbl_source bl 0 1.2
vblb_source blb 0 1.2
boutp outp 0 v = MODE * (v(bl) - v(blb) > threshold ? 1.2 : 0) + (1 - MODE) * 0.6
boutn outn 0 v = MODE * (v(bl) - v(blb) > threshold ? 0 : 1.2) + (1 - MODE) * 0.6
bmargin margin 0 v = v(outp) - v(outn)
.control
set search_stop = 10p
set search_common = 1.1
set search_range = 0.06
set search_level = 0.72
CLIP
.include ../../benches/offset_search.ctl
let offset_mv = 1000 * ($search_result)
echo "offset_mv = $&offset_mv"
if $?search_clip
  echo "outside = $search_outside"
end
.endc
.end
