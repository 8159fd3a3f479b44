* startup_lowgain: power-up, enable and re-enable of sugarmatch in low gain
.include ../spice/sugarmatch.spice

* Supply ramps in 10 us and EN rises 0.5 us after it. After the first on
* interval EN goes low for 3 us, then for 5 ns, 20 ns, 100 ns and 1 us, each
* followed by 2 us on. A train of ten 20 ns EN-low pulses 200 ns apart then
* preconditions the seventh enable, which stays on for 2 us. The seven
* enables are judged, the train's own short on intervals are not. Each judged
* enable is held against one reference, the supply current at the end of the
* first on interval, which is also the final value for the peak and the band.
* LOWGAIN rises halfway up the supply ramp and is high at every judged enable.
* It is also pulsed low for 1 us in the middle of the 3 us EN-low interval.
.param t_ramp=10u t_edge=1n t_on=2u
.param t_en1=10.5u t_off1=13.5u
.param t_en2={t_off1+3u}
.param t_off3={t_en2+t_on} t_en3={t_off3+5n}
.param t_off4={t_en3+t_on} t_en4={t_off4+20n}
.param t_off5={t_en4+t_on} t_en5={t_off5+100n}
.param t_off6={t_en5+t_on} t_en6={t_off6+1u}
.param t_train={t_en6+t_on} t_pulse=20n t_period=200n pulses=10
.param t_en7={t_train+(pulses-1)*t_period+t_pulse}
.param t_stop={t_en7+t_on}
.param t_lg_on={t_ramp/2} t_lg_off={t_off1+1u} t_lg_back={t_off1+2u}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_step 0 pwl(0 0 {t_en1} 0 {t_en1+t_edge} {vdd}
+ {t_off1} {vdd} {t_off1+t_edge} 0 {t_en2} 0 {t_en2+t_edge} {vdd}
+ {t_off3} {vdd} {t_off3+t_edge} 0 {t_en3} 0 {t_en3+t_edge} {vdd}
+ {t_off4} {vdd} {t_off4+t_edge} 0 {t_en4} 0 {t_en4+t_edge} {vdd}
+ {t_off5} {vdd} {t_off5+t_edge} 0 {t_en5} 0 {t_en5+t_edge} {vdd}
+ {t_off6} {vdd} {t_off6+t_edge} 0 {t_en6} 0 {t_en6+t_edge} {vdd})
Vtrain en_source en_step pulse(0 {-vdd} {t_train} {t_edge} {t_edge} {t_pulse-t_edge} {t_period} {pulses})
Ren en_source en 1k

* Low gain. The high level follows the supply ramp, as a driver on the same
* supply would, so that the pin never stands above VDD.
Vlg lowgain_source 0 pwl(0 0 {t_lg_on} 0 {t_lg_on+t_edge} {vdd*(t_lg_on+t_edge)/t_ramp}
+ {t_ramp} {vdd} {t_lg_off} {vdd} {t_lg_off+t_edge} 0 {t_lg_back} 0 {t_lg_back+t_edge} {vdd})
Rlg lowgain_source lowgain 1k

* times for the control section
.csparam t_en1={t_en1} t_off1={t_off1} t_en2={t_en2} t_off3={t_off3} t_en3={t_en3}
.csparam t_off4={t_off4} t_en4={t_en4} t_off5={t_off5} t_en5={t_en5} t_off6={t_off6}
.csparam t_en6={t_en6} t_train={t_train} t_en7={t_en7} t_stop={t_stop}

* A reference current under 1 mA means that the loop never ran, and every
* enable then reads a 100 % error. The least live reference is 2.3 mA (ss_cold,
* a mismatch sample) and a dead loop draws microamperes.
.csparam i_floor=1m

* Step guide: the edges of this unloaded chain of pulse trains put a
* breakpoint every 2 ns for 1 us after each judged enable. A 5 ns maximum step
* alone read the first enable's peak at ss_cold 2 % low (1.033 against 1.050),
* and a 1 ns maximum step, which reads it within 0.3 %, took two and a half
* times as long as the guide.
.param t_guide=2n t_window=1u
.param guide_pulses={floor(t_window/(4*t_guide) + 0.5)}
Vguide1 guide1 0 pulse(0 1 {t_en1} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide2 guide2 guide1 pulse(0 1 {t_en2} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide3 guide3 guide2 pulse(0 1 {t_en3} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide4 guide4 guide3 pulse(0 1 {t_en4} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide5 guide5 guide4 pulse(0 1 {t_en5} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide6 guide6 guide5 pulse(0 1 {t_en6} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Vguide7 guide7 guide6 pulse(0 1 {t_en7} {t_guide} {t_guide} {t_guide} {4*t_guide} {guide_pulses})
Rguide guide7 0 1k

Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
tran 1n $&t_stop 0 5n
let idd = -i(vdd)
let en_v = v(en)
let vg = v(xdut.xcore.vg)
let gate = v(xdut.gate)

* waveform for the plot of the supply current
wrdata startup_current.txt idd en_v

* reference current, power and off current, read 10 ns ahead of each EN
* edge so that no edge is caught
let t_ref = t_off1 - 10n
meas tran i_ref find idd at=$&t_ref
let t_quiet = t_en2 - 1u
meas tran i_off avg idd from=$&t_quiet to=$&t_en2
let power_mw = 1000*i_ref*v(vdd)[length(idd)-1]
let off_ua = 1e6*i_off
echo "power_mw = $&power_mw"
echo "off_ua = $&off_ua"

* end of each judged on interval
let t_end = vector(7)
let t_end[0] = t_off1
let t_end[1] = t_off3
let t_end[2] = t_off4
let t_end[3] = t_off5
let t_end[4] = t_off6
let t_end[5] = t_train
let t_end[6] = t_stop

* Judge each enable by vector operations on the waveform, not by meas, since
* a failed meas would keep an earlier value or void the run. Divide by the
* floor when the reference is under it, so that leakage never divides.
let i_base = i_ref
if i_ref < i_floor
  let i_base = i_floor
end
let band = 0.02*i_ref
let settle_pct = 0
let settle_ns = 0
let peak_ratio = 0
let vg_peak = 0
let gate_peak = 0
foreach n 1 2 3 4 5 6 7
  let index = $n - 1
  let t_on_start = t_en$n
  let t_on_end = t_end[index] - 10n

  * largest error from 1 us after the edge to the end of the interval
  let window = (time ge (t_on_start + 1u)) * (time le t_on_end)
  let error_pct = 100*vecmax(abs(idd - i_ref)*window)/i_base
  if i_ref < i_floor
    let error_pct = 100
  end
  echo settle_en{$n}_pct = $&error_pct
  if error_pct > settle_pct
    let settle_pct = error_pct
  end

  * peak and the last time outside the 2 % band
  let window = (time ge t_on_start) * (time le t_on_end)
  let ratio = vecmax(idd*window)/i_base
  let outside = (abs(idd - i_ref) gt band)*window
  let entry_ns = 1e9*(vecmax(time*outside) - t_on_start)
  if entry_ns < 0
    let entry_ns = 0
  end
  echo peak_en{$n}_ratio = $&ratio
  echo settle_en{$n}_ns = $&entry_ns

  * the same entry timed from EN crossing VDD/2
  let high = window*(en_v ge 0.5*v(vdd)[length(idd)-1])
  let t_half = vecmin(time*high + t_stop*(1 - high))
  let half_ns = 1e9*(vecmax(time*outside) - t_half)
  if half_ns < 0
    let half_ns = 0
  end
  echo settle_en{$n}_half_ns = $&half_ns
  if ratio > peak_ratio
    let peak_ratio = ratio
  end
  if entry_ns > settle_ns
    let settle_ns = entry_ns
  end

  * VG and M1 gate peaks against VG at the end of the interval
  meas tran vg_end find vg at=$&t_on_end
  let vg_over = vecmax(vg*window) - vg_end
  let gate_over = vecmax(gate*window) - vg_end
  if vg_over > vg_peak
    let vg_peak = vg_over
  end
  if gate_over > gate_peak
    let gate_peak = gate_over
  end
end

* a loop that never ran never settles
if i_ref < i_floor
  let settle_ns = 1e9*(t_stop - t_en1)
end
echo "settle_pct = $&settle_pct"
echo "settle_ns = $&settle_ns"
echo "peak_ratio = $&peak_ratio"
let vg_overshoot_mv = 1000*vg_peak
let gate_overshoot_mv = 1000*gate_peak
echo "vg_overshoot_mv = $&vg_overshoot_mv"
echo "gate_overshoot_mv = $&gate_overshoot_mv"

* start-up device gate at the end of every judged on interval
let startup_gate_mv = 0
foreach n 1 2 3 4 5 6 7
  let index = $n - 1
  let t_gate = t_end[index] - 10n
  meas tran kick find v(xdut.xcore.kick) at=$&t_gate
  let kick_mv = 1000*abs(kick)
  if kick_mv > startup_gate_mv
    let startup_gate_mv = kick_mv
  end
end
echo "startup_gate_mv = $&startup_gate_mv"

* time for VG to reach 90 % of its final value after the first enable
meas tran vg_first find vg at=$&t_ref
let above = (vg ge 0.9*vg_first)*(time ge t_en1)
let t_vg90 = vecmin(time*above + t_stop*(1 - above))
let vg90_ns = 1e9*(t_vg90 - t_en1)
echo "vg90_ns = $&vg90_ns"
.endc
.end
