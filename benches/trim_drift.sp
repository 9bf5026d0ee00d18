ennlux trim drift: searched code held at the ends of the temperature range
* ---------------------------------------------------------------------------
* trim_drift.sp : searched code at each end of the temperature range
* ---------------------------------------------------------------------------
* Run by trim.py after trim.sp. trim.py sets the searched code (code) and
* the temperatures to read (temperatures, the search's own first).

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/trim_channel.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* The searched code is forced on the bits with done high and load low, so
* the clock is gated at the pin. The comparator is idle, and the noise
* sequence is left out. op takes the clock source at its initial level, low.
vd0     d0      0       {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vd1     d1      0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2     d2      0       {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3     d3      0       {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4     d4      0       {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5     d5      0       {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vdone   done    0       {vdd}
rload   0       load    1k
rsearch 0       search_en 1k
rtest   0       test_en 1k

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* option temp re-evaluates the devices and keeps the mismatch sample, so
* each op reads the same circuit at another temperature. One row is
* appended a temperature.
.control
set wr_singlescale
set wr_vecnames
foreach temperature $temperatures
  option temp=$temperature
  op
  let temperature = $temperature
  let vdiff = v(outp) - v(outn)
  echo "output at $temperature C: $&vdiff V"
  wrdata trim_drift.txt temperature vdiff
  set appendwrite
  unset wr_vecnames
end
.endc
.end
