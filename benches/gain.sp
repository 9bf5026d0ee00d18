ennlux gain: gain against Vctrl at 10 MHz
* ---------------------------------------------------------------------------
* gain.sp : gain against Vctrl at 10 MHz
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/cascade_blocks.spice
.option num_threads=1

* Below about 1.1 V the triode is off and the gain moves by microdecibels a
* step, so the operating point is solved tightly enough to keep their sign.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
let step = 0
while step < 21
  let vset = 0.8 + 0.05*step
  alter vvctrl dc = $&vset
  ac lin 1 10e6 10e6
  let gain_db = db(mag(v(outp) - v(outn)))
  let vctrl_v = vset + 0*gain_db
  wrdata gain.txt vctrl_v gain_db
  set appendwrite
  unset wr_vecnames
  destroy all
  let step = step + 1
end
.endc
.end
