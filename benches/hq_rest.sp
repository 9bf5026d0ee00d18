ennlux hq_rest: overflow sink's current at rest, hq_en high and low
* ---------------------------------------------------------------------------
* hq_rest.sp : overflow sink's current and the offset at rest
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The sink's current is its cascode's drain current, all of which leaves the
* anode. hq_rest.py sets sink to the sum of the cascode's drain currents.
* hq_en then falls, which must move neither the sink nor the outputs.
.control
op
let sink_ua = 1e6*abs($sink)
let offset_on = v(outp) - v(outn)
let offset_on_mv = 1e3*offset_on
echo "sink_ua = $&sink_ua"
echo "offset_on_mv = $&offset_on_mv"

alterparam hqen = 0
reset
op
let sink_off_ua = 1e6*abs($sink)
let toggle_mv = 1e3*abs(v(outp) - v(outn) - op1.offset_on)
echo "sink_off_ua = $&sink_off_ua"
echo "toggle_mv = $&toggle_mv"
.endc
.end
