* bitline common mode of the last search step against the level it was set to
* needs v(sae), v(bl), v(blb), and the variables sae_half and search_common (volts)
* It is read 50 ps before sense enable crosses half supply, ahead of its feedthrough.
meas tran sae_time when v(sae)=$sae_half rise=1
let level_time = sae_time - 50p
meas tran cm_bl find v(bl) at=$&level_time
meas tran cm_blb find v(blb) at=$&level_time
let cm_error = 1000 * ((cm_bl + cm_blb) / 2 - $search_common)
set common_mode_error = $&cm_error
