* compression: single-tone staircase of sugarmatch with long holds
.include ../spice/sugarmatch.spice

* Power-up as in the func bench, then eleven levels of available power from
* 1.5 us after EN. Each level is held 244 cycles (100 ns), because a strong
* tone moves M1's gate bias through Rfeed with a time constant of 56 to 67 ns,
* and is read over 24 cycles early (cycles 48 to 72) and late (220 to 244).
.param t_ramp=10u t_en=10.5u t_edge=1n
.param f_tone=2.44e9 t_tone=12u hold={244/f_tone}
.param low_gain=0
.csparam f_tone={f_tone} t_tone={t_tone} hold={hold}
.csparam t_stop={t_tone + 11*hold}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
Ren en_source en 1k

* mode, held through the run (low_gain = 1 selects low gain)
Vlg lowgain_source 0 {low_gain*vdd}
Rlg lowgain_source lowgain 1k

* Stack one sine a level in series, each adding its step of EMF. The EMF
* of P dBm available from 50 ohm is 20*sqrt(1e-3*10^(P/10)) volts peak.
.func emf(p) {20*sqrt(1e-3*10**(p/10))}
Vl0 s1 0 dc 0 sin(0 {emf(-30)} {f_tone} {t_tone})
Vl1 s2 s1 dc 0 sin(0 {emf(-20) - emf(-30)} {f_tone} {t_tone + hold})
Vl2 s3 s2 dc 0 sin(0 {emf(-16) - emf(-20)} {f_tone} {t_tone + 2*hold})
Vl3 s4 s3 dc 0 sin(0 {emf(-14) - emf(-16)} {f_tone} {t_tone + 3*hold})
Vl4 s5 s4 dc 0 sin(0 {emf(-12) - emf(-14)} {f_tone} {t_tone + 4*hold})
Vl5 s6 s5 dc 0 sin(0 {emf(-11) - emf(-12)} {f_tone} {t_tone + 5*hold})
Vl6 s7 s6 dc 0 sin(0 {emf(-10) - emf(-11)} {f_tone} {t_tone + 6*hold})
Vl7 s8 s7 dc 0 sin(0 {emf(-9) - emf(-10)} {f_tone} {t_tone + 7*hold})
Vl8 s9 s8 dc 0 sin(0 {emf(-8) - emf(-9)} {f_tone} {t_tone + 8*hold})
Vl9 s10 s9 dc 0 sin(0 {emf(-7) - emf(-8)} {f_tone} {t_tone + 9*hold})
Vl10 source s10 dc 0 sin(0 {emf(-6) - emf(-7)} {f_tone} {t_tone + 10*hold})
Rs source rfin 50
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50

* Step guide: 1/64 of the tone period from the first level on
Vguide guide 0 pulse(0 1 {t_tone} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {1/(16*f_tone)})
Rguide guide 0 1k

.control
set num_threads=1
save rfout source
tran 5p $&t_stop $&t_tone 20n
linearize v(rfout) v(source)

* levels in dBm and the gain read in both windows
let p_dbm = vector(11)
let p_dbm[0] = -30
let p_dbm[1] = -20
let p_dbm[2] = -16
let p_dbm[3] = -14
let p_dbm[4] = -12
let p_dbm[5] = -11
let p_dbm[6] = -10
let p_dbm[7] = -9
let p_dbm[8] = -8
let p_dbm[9] = -7
let p_dbm[10] = -6
let early_db = vector(11)
let late_db = vector(11)
let w = 2*pi*f_tone
let out_cos = v(rfout)*cos(w*time)
let out_sin = v(rfout)*sin(w*time)
let emf_cos = v(source)*cos(w*time)
let emf_sin = v(source)*sin(w*time)
foreach n 0 1 2 3 4 5 6 7 8 9 10
  let start = t_tone + $n*hold
  let early = (time ge start + 48/f_tone)*(time lt start + 72/f_tone)
  let late = (time ge start + 220/f_tone)*(time lt start + 244/f_tone)
  let early_db[$n] = 20*log10(2*sqrt(mean(out_cos*early)^2 + mean(out_sin*early)^2)/sqrt(mean(emf_cos*early)^2 + mean(emf_sin*early)^2))
  let late_db[$n] = 20*log10(2*sqrt(mean(out_cos*late)^2 + mean(out_sin*late)^2)/sqrt(mean(emf_cos*late)^2 + mean(emf_sin*late)^2))
  let pe = p_dbm[$n]
  let ge = early_db[$n]
  let gl = late_db[$n]
  echo gain_{$n}_dbm = $&pe
  echo gain_{$n}_early_db = $&ge
  echo gain_{$n}_late_db = $&gl
end

* input P1dB from the late readings, by linear interpolation
let small = late_db[0]
let p1db_dbm = 0
let found = 0
foreach n 1 2 3 4 5 6 7 8 9 10
  let m = $n - 1
  let drop_a = small - late_db[m]
  let drop_b = small - late_db[$n]
  if found eq 0
    if drop_b ge 1
      let p1db_dbm = p_dbm[m] + (1 - drop_a)*(p_dbm[$n] - p_dbm[m])/(drop_b - drop_a)
      let found = 1
    end
  end
end
let settle_db = vecmax(abs(late_db - early_db))
echo "small_signal_db = $&small"
if found eq 1
  echo "p1db_dbm = $&p1db_dbm"
else
  echo "compression: the gain stays within 1 dB up to -6 dBm, so no p1db_dbm"
end
echo "window_change_db = $&settle_db"
.endc
.end
