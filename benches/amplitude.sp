* Amplitude bench: power-up from 0 V, then seven settled tones

.param t1=90u t2=115u t3=175u t4=200u t5=270u t6=302u t7=329u
.param window=5u fine=155u
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7}
.csparam window={window} fine={fine}

* The supply's corners at the tone changes are breakpoints, so that each tone
* is stepped at the same phase whatever comes before it. The mean at 200 mV and
* 1 MHz moves by up to 0.7 mV with that phase at ss_cold on the extracted
* netlist.
vdd vdd 0 pwl(0 0 10u {vdd} {t3} {vdd} {t4} {vdd} {t5} {vdd} {t6} {vdd})
vrst rst 0 0
xdut vdd 0 in rst avc_out hold peak detector

* The tone rides on half the supply, as behind the mux, and steps through
* the seven conditions in an order that keeps each output step small.
bin in 0 v = v(vdd)/2 + (time < t1 ? 0 : time < t2 ? 0.02*sin(2*pi*2e6*(time-t1)) : time < t3 ? 0.1*sin(2*pi*1e6*(time-t2)) : time < t4 ? 0.1*sin(2*pi*1e7*(time-t3)) : time < t5 ? 0.2*sin(2*pi*1e6*(time-t4)) : time < t6 ? 0.2*sin(2*pi*2e6*(time-t5)) : 0.2*sin(2*pi*1e7*(time-t6)))

* Step bound up to the fine part
* This 0 V source puts a breakpoint every 250 ns from the idle window to fine,
* and these bound the step where the tran step does not. The 20 mV and 100 mV
* tones read within 0.3 mV of the 19.1 ns step this way. The 200 mV tones need
* the fine step, as 38.2 ns read them up to 1 mV low, and fine comes 20 us
* before the first 10 MHz tone so that the 100 mV tone settles on it.
vbound bound 0 pulse(0 0 {t1-window} 250n 250n 250n 1u {(fine-t1+window)/1u})

.control
* Power-up and the first tones
* Up to fine the step is left to the truncation error and the breakpoints of
* vbound. ngspice reads nostepsizelimit again on resume, so from there on the
* tran step bounds the step.
set nostepsizelimit
stop when time > $&fine

* The step is 5.24 points of the 10 MHz period and shares no short cycle with
* it. A step that divides the period samples the same phases in every cycle:
* 20 ns read the output at 200 mV and 10 MHz 4.7 mV high, and 21.65 ns, too
* few points, read it 2.1 mV high at ss_cold.
tran 19.1n $&t7 uic

* Fine part
unset nostepsizelimit
delete all
resume

* Means over the last 5 us of each tone, ripple over its last 2 us
let start1 = t1 - window
let start2 = t2 - window
let start3 = t3 - window
let start4 = t4 - window
let start5 = t5 - window
let start6 = t6 - window
let start7 = t7 - window
let ripple5 = t5 - 2u
meas tran out_idle avg v(avc_out) from=$&start1 to=$&t1
meas tran out_20m_2meg avg v(avc_out) from=$&start2 to=$&t2
meas tran out_100m_1meg avg v(avc_out) from=$&start3 to=$&t3
meas tran out_100m_10meg avg v(avc_out) from=$&start4 to=$&t4
meas tran out_200m_1meg avg v(avc_out) from=$&start5 to=$&t5
meas tran ripple_200m_1meg pp v(avc_out) from=$&ripple5 to=$&t5
meas tran out_200m_2meg avg v(avc_out) from=$&start6 to=$&t6
meas tran out_200m_10meg avg v(avc_out) from=$&start7 to=$&t7
meas tran supply_idle avg i(vdd) from=$&start1 to=$&t1
meas tran supply_200m avg i(vdd) from=$&start6 to=$&t6

let cg = (out_20m_2meg - out_200m_2meg) / 20 * 1000
let flatness = abs(out_100m_1meg - out_100m_10meg) * 1000
let flatness_200m = abs(out_200m_1meg - out_200m_10meg) * 1000

* Lowest output at 200 mV over the band
let lowest = out_200m_1meg
if out_200m_2meg < lowest
  let lowest = out_200m_2meg
end
if out_200m_10meg < lowest
  let lowest = out_200m_10meg
end

let ripple = ripple_200m_1meg * 1000
let idle = abs(supply_idle) * 1e6
let loaded = abs(supply_200m) * 1e6
echo "cg_mv_per_db = $&cg"
echo "avc_min_v = $&lowest"
echo "flatness_mv = $&flatness"
echo "flatness_200m_mv = $&flatness_200m"
echo "ripple_mv = $&ripple"
echo "idd_ua = $&idle"
echo "idd_ua = $&loaded"
.endc

.end
