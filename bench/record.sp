* ----------------------------------------------------------------------------
* record.sp    IN and OUT written for the error count
* ----------------------------------------------------------------------------

.control
let data_in = v(in) - v(gnd_tx)
let data_out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata channel.dat data_in data_out
rusage time
.endc
