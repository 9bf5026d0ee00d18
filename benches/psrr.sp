Ennlux psrr: supply to differential output, sensor in place
* ---------------------------------------------------------------------------
* psrr.sp : supply rejection of the channel at mid-scale code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The AC source is the bench supply itself, ahead of rsup and cdec.
.control
set wr_singlescale
set wr_vecnames
save outp outn avdd dvdd in xdut.sigp xdut.sign
op
alter @vsup[acmag] = 1
alter @vsupd[acmag] = 1
ac dec 20 1e5 1e9
let gain   = mag(v(outp) - v(outn))
let anode  = mag(v(in))
let sides  = mag(v(xdut.sigp) - v(xdut.sign))
wrdata psrr.txt gain anode sides
.endc
.end
