* Peak bench: reset, a dip in the tone's amplitude, then 200 us of hold

.param ton=10u trel=40u tmid=300u tslow=330u ttop=380u tfall=395u tlow=405u tend=600u
.param frequency=1e6 lag=20u window=20u
.csparam ton={ton} trel={trel} tmid={tmid} tslow={tslow} ttop={ttop} tfall={tfall} tlow={tlow}
.csparam tend={tend} lag={lag} window={window}

vdd vdd 0 pwl(0 0 10u {vdd})
vrst rst 0 pwl(0 0 10u {vdd} {trel} {vdd} {trel+100n} 0)
xdut vdd 0 in rst avc_out hold peak detector

* The hold drives a defined load, as the stage after it would: 40 Gohm takes
* about 28 pA, which moves 4 pF by 1.4 mV over the 200 us of hold. With the
* hold capacitor open it moves the hold node's own few hundred femtofarads by
* tens of millivolts, where the leakage alone does not.
rload hold 0 40G

* Envelope
* The source carries the tone's power, the amplitude squared, to which the AVC
* output is nearly proportional near the top of its range. The amplitude is
* 79.8 mV through reset and until tmid, while the hold charges from 0 V and
* settles at the tone's level, which the bench reads over the ten periods
* before tmid. The charge is slowest at ss_cold, where the hold nears vdd and
* the drop across Rz leaves the stack little room. The output then rises by
* about 30 mV at 1 mV/us, and in the slow segment at 0.3 mV/us at tt_room, to
* the top at 20 mV, and falls at the same rate to 31.6 mV at tfall. Through
* the hold the amplitude is 200 mV, the largest of the specification.
venv power 0 pwl(0 6.37e-3 {tmid} 6.37e-3 {tslow} 2.36e-3 {ttop} 4e-4 {tfall} 1e-3 {tlow} 0.04)
bin in 0 v = v(vdd)/2 + (time < ton ? 0 : sqrt(max(v(power), 0))*sin(2*pi*frequency*(time-ton)))

* With the default reltol the hold drifts by 1 mV to 3 mV over 200 us at
* tt_room, and by under 0.4 mV at 1e-4, against none with 1e-5 and a 10 ns
* step. At fs_hot and sf_hot 1e-4 reads the droop within 0.15 mV of that
* reference.
.options reltol=1e-4

.control
* The step is left to the truncation error, which takes about 12 points a
* period of the tone, and bounded at 150 ns.
tran 50n $&tend 0 150n uic

* Run's end
* meas reads 0 from a window past the last point, so a run that ends before
* the hold does is stopped here.
let hold_end = tfall + 200u
let last_time = vecmax(time)
if last_time lt hold_end
  echo "Error: the run ends at $&last_time s, before the hold ends at $&hold_end s"
  quit 1
end

* Highest output and the held level at the end of the maximum's segment
let held_from = tfall - 1u
meas tran avc_high_v max v(avc_out) from=$&trel to=$&tfall
meas tran held_v avg v(hold) from=$&held_from to=$&tfall

* Level after the reset charge
* The hold and avc_out are each averaged over the last ten periods before
* the amplitude moves, where avc_out has settled at the tone's level.
let settled_from = tmid - 10u
meas tran avc_settled_v avg v(avc_out) from=$&settled_from to=$&tmid
meas tran hold_settled_v avg v(hold) from=$&settled_from to=$&tmid

* Hold over 200 us
* The hold starts at the held level, where the loop stops charging as avc_out falls, since the hold
* moves most in the first tens of microseconds after that. The end is averaged over one period.
let last_start = hold_end - 1u
meas tran hold_end_v avg v(hold) from=$&last_start to=$&hold_end

* Slope of the output in the slow segment, after the AVC's lag
let slope_from = tslow + lag
let slope_from_end = slope_from + 1u
let slope_to_start = ttop - 1u
meas tran avc_slope_start_v avg v(avc_out) from=$&slope_from to=$&slope_from_end
meas tran avc_slope_end_v avg v(avc_out) from=$&slope_to_start to=$&ttop

* Peak output
* It must be high while the output rises at the steady slope, and its last
* falling edge must come no earlier than the highest output and at most
* window later.
let half = vecmax(v(vdd)) / 2
let high = v(peak) gt half
let steady = (time ge slope_from) * (time le ttop)
let high_steady = vecmax(steady * high)
let after = (time ge tslow) * (time le tend)
let last_high = vecmax(after * high * time)
let top = vecmax(v(avc_out) * (time ge trel) * (time le tfall))
let top_time = vecmax((v(avc_out) ge top) * (time ge trel) * (time le tfall) * time)
let fell = (last_high ge top_time) * (last_high le top_time + window)

let tracking_signed = (held_v - avc_high_v) * 1000
let tracking = abs(tracking_signed)
let tracking_reset = abs(hold_settled_v - avc_settled_v) * 1000
let droop = abs(hold_end_v - held_v) * 1000
let slope = (avc_slope_end_v - avc_slope_start_v) / (ttop - slope_from - 1u)
let peak_lag = (last_high - top_time) * 1e6
let follows = high_steady * fell
echo "tracking_mv = $&tracking"
echo "tracking_signed_mv = $&tracking_signed"
echo "tracking_reset_mv = $&tracking_reset"
echo "droop_mv = $&droop"
echo "peak_follows = $&follows"
echo "peak_lag_us = $&peak_lag"
echo "slope_mv_per_ms = $&slope"
.endc

.end
