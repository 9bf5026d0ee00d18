ennlux trim codes: codes of the trim figures, then the searched code over temperature
* ---------------------------------------------------------------------------
* trim_drift.sp : trim codes, then searched code over temperature
* ---------------------------------------------------------------------------
* Run by trim.py after trim.sp. trim.py sets the codes to read (codes), the
* searched code (searched), the search's own temperature (search) and the
* temperatures to read it at (temperatures, the search's own first).

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/trim_channel.spice
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* The bits follow vcode, rounded to a whole code, with done high and load
* low, so the clock is gated at the pin. The comparator is idle, and the
* noise sequence is left out. op takes the clock source at its initial
* level, low.
vcode   code_s  0       0
bd0     d0      0       v = {vdd} * (floor(v(code_s) + 0.5)        - 2 * floor((v(code_s) + 0.5) / 2))
bd1     d1      0       v = {vdd} * (floor((v(code_s) + 0.5) / 2)  - 2 * floor((v(code_s) + 0.5) / 4))
bd2     d2      0       v = {vdd} * (floor((v(code_s) + 0.5) / 4)  - 2 * floor((v(code_s) + 0.5) / 8))
bd3     d3      0       v = {vdd} * (floor((v(code_s) + 0.5) / 8)  - 2 * floor((v(code_s) + 0.5) / 16))
bd4     d4      0       v = {vdd} * (floor((v(code_s) + 0.5) / 16) - 2 * floor((v(code_s) + 0.5) / 32))
bd5     d5      0       v = {vdd} * (floor((v(code_s) + 0.5) / 32) - 2 * floor((v(code_s) + 0.5) / 64))
vdone   done    0       {vdd}
rload   0       load    1k
rsearch 0       search_en 1k
rtest   0       test_en 1k

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* option temp re-evaluates the devices and alter sets the code, and both
* keep the mismatch sample, so each op reads the same circuit. One row is
* appended a code, then one a temperature.
.control
set wr_singlescale
set wr_vecnames
option temp=$search
foreach code $codes
  alter vcode dc = $code
  op
  let code = $code
  let vdiff = v(outp) - v(outn)
  wrdata trim_codes.txt code vdiff
  set appendwrite
  unset wr_vecnames
end

alter vcode dc = $searched
unset appendwrite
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

* searched code at the search's temperature with hq_en low, against the
* first row above, which has it high
option temp=$search
alter vhq dc = 0
op
let hq = 0
let vdiff = v(outp) - v(outn)
unset appendwrite
set wr_vecnames
wrdata trim_hq.txt hq vdiff
.endc
.end
