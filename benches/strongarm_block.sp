ennlux strongarm: decision time of the drawn comparator for 1 mV
* ---------------------------------------------------------------------------
* strongarm_block.sp : decision time at both ends of the common mode
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vsup    vdd_s   0       {vdd}
rsup    vdd_s   vdd     0.5
cdec    vdd     0       1n

* ---------------------------------------------------------------------------
* clock: edges at 100 ns + k 120 ns, each high for half the 20 ns period
* ---------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} 100n 100p 100p 9.9n 120n 5)
rclk    clk_s   clk     50

* ---------------------------------------------------------------------------
* inputs: the followers' outputs, 0.5 pF each behind about 1/gm
* ---------------------------------------------------------------------------
* The common mode is 0.25 V (ss_cold's end) for the first three firings and
* 0.9 V (ff_hot's end) for the last two. The sign flips 20 ns after each
* firing, so the filter has 100 ns (more than six time constants) to settle
* before the next edge. The first firing sets q low, then +1 mV (q rises)
* and -1 mV (qb rises) are read at each common mode.
vcm     cm      0       pwl(0 0.25 360n 0.25 361n 0.9)
vsp     inp_s   cm      pwl(0 -0.5m 120n -0.5m 120.1n 0.5m 240n 0.5m 240.1n -0.5m
+                           360n -0.5m 360.1n 0.5m 480n 0.5m 480.1n -0.5m)
vsn     inn_s   cm      pwl(0 0.5m 120n 0.5m 120.1n -0.5m 240n -0.5m 240.1n 0.5m
+                           360n 0.5m 360.1n -0.5m 480n -0.5m 480.1n 0.5m)
rsp     inp_s   inp     170
rsn     inn_s   inn     170
clp     inp     0       0.5p
cln     inn     0       0.5p

* ---------------------------------------------------------------------------
* comparator, its outputs into the logic's input and wire
* ---------------------------------------------------------------------------
xdut    vdd 0 0 clk inp inn q qb ennlux_strongarm
cq      q       0       5f
cqb     qb      0       5f

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* A decision that has not crossed by the end of its window leaves its
* measure at -1, and the figure is then not printed.
.control
set num_threads=1
tran 10p 600n
let half = v(vdd)[0] / 2
let tq1 = -1
let tqb1 = -1
let tq2 = -1
let tqb2 = -1
meas tran tq1 trig v(clk) val=$&half rise=1 td=200n targ v(q) val=$&half rise=1 td=200n
meas tran tqb1 trig v(clk) val=$&half rise=1 td=330n targ v(qb) val=$&half rise=1 td=330n
meas tran tq2 trig v(clk) val=$&half rise=1 td=450n targ v(q) val=$&half rise=1 td=450n
meas tran tqb2 trig v(clk) val=$&half rise=1 td=570n targ v(qb) val=$&half rise=1 td=570n
let times = vector(4)
let times[0] = tq1
let times[1] = tqb1
let times[2] = tq2
let times[3] = tqb2
if vecmin(times) gt 0
  let cmp_decision_ns = vecmax(times) * 1e9
  echo "cmp_decision_ns = $&cmp_decision_ns"
else
  echo "a decision did not cross in its window"
end
.endc
.end
