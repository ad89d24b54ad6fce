phase and divider buffers driven like ring outputs, with their loads

.param freq=3.1e9
.param swing=0.3

vcc vcc 0 dc {vcc}
vcc_phase vcc_phase 0 dc {vcc}
vcc_divider vcc_divider 0 dc {vcc}
vdd vdd 0 dc {vdd}

* bias cell, always on
xbias vcc vdd 0 vdd vbn vcas ipump vbt ihold bias

* pump diode node
vpump ipump 0 dc 0.7

* ring output: a follower like the ring's sets the common mode at this corner
vring_base ring_base 0 dc {vcc-swing/2}
xring_follower vcc ring_base ring_cm 0 npn13G2 Nx=1
xring_tail ring_cm vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=3
ering_p ring_p_cm 0 ring_cm 0 1
ering_n ring_n_cm 0 ring_cm 0 1
vring_p ring_p ring_p_cm dc 0 sin(0 {swing/2} {freq} 0 0 0)
vring_n ring_n ring_n_cm dc 0 sin(0 {swing/2} {freq} 0 0 180)

* phase buffer into a serializer clock pair at 1 mA plus 20 fF a side
rsource_phase_p ring_p phase_inp 100
rsource_phase_n ring_n phase_inn 100
xphase vcc_phase 0 vbn vcas phase_inp phase_inn phase_outp phase_outn phase_buffer
cserializer_p phase_outp 0 20f
cserializer_n phase_outn 0 20f
xserializer_p serializer_cn phase_outp serializer_tail 0 npn13G2 Nx=1
xserializer_n serializer_cp phase_outn serializer_tail 0 npn13G2 Nx=1
xserializer_tail serializer_tail vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=10
xserializer_rp vcc serializer_cp 0 rppd w=2e-6 l=2.2e-6 m=1 b=0
xserializer_rn vcc serializer_cn 0 rppd w=2e-6 l=2.2e-6 m=1 b=0

* divider buffer into a copy of the 2/3 cell clock input: one follower a side
* at 200 uA, then the clock pairs of its four latches at 200 uA each
rsource_divider_p ring_p divider_inp 100
rsource_divider_n ring_n divider_inn 100
xdivider vcc_divider 0 vbn vcas divider_inp divider_inn divider_outp divider_outn divider_buffer
xcell_follower_p vcc divider_outp cell_shiftp 0 npn13G2 Nx=1
xcell_follower_n vcc divider_outn cell_shiftn 0 npn13G2 Nx=1
xcell_follower_tail_p cell_shiftp vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2
xcell_follower_tail_n cell_shiftn vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2
ccell_wire_p cell_shiftp 0 4f
ccell_wire_n cell_shiftn 0 4f
xcell_clock_p1 cell_data1 cell_shiftp cell_tail1 0 npn13G2 Nx=1
xcell_clock_n1 cell_hold1 cell_shiftn cell_tail1 0 npn13G2 Nx=1
xcell_clock_p2 cell_data2 cell_shiftn cell_tail2 0 npn13G2 Nx=1
xcell_clock_n2 cell_hold2 cell_shiftp cell_tail2 0 npn13G2 Nx=1
xcell_clock_p3 cell_data3 cell_shiftp cell_tail3 0 npn13G2 Nx=1
xcell_clock_n3 cell_hold3 cell_shiftn cell_tail3 0 npn13G2 Nx=1
xcell_clock_p4 cell_data4 cell_shiftn cell_tail4 0 npn13G2 Nx=1
xcell_clock_n4 cell_hold4 cell_shiftp cell_tail4 0 npn13G2 Nx=1
xcell_tail1 cell_tail1 vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2
xcell_tail2 cell_tail2 vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2
xcell_tail3 cell_tail3 vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2
xcell_tail4 cell_tail4 vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=2

* data and hold pairs above the clock pairs, as followers from a collector level
vcell_level cell_level 0 dc {vcc-swing/2}
xcell_data1 vcc cell_level cell_data1 0 npn13G2 Nx=1
xcell_hold1 vcc cell_level cell_hold1 0 npn13G2 Nx=1
xcell_data2 vcc cell_level cell_data2 0 npn13G2 Nx=1
xcell_hold2 vcc cell_level cell_hold2 0 npn13G2 Nx=1
xcell_data3 vcc cell_level cell_data3 0 npn13G2 Nx=1
xcell_hold3 vcc cell_level cell_hold3 0 npn13G2 Nx=1
xcell_data4 vcc cell_level cell_data4 0 npn13G2 Nx=1
xcell_hold4 vcc cell_level cell_hold4 0 npn13G2 Nx=1

.control
set num_threads=1
set failures = 0

foreach freq 3.1e9 4.5e9 5e9
  alterparam freq = $freq
  reset
  let tstep = 0.01 / $freq
  let tstop = 24 / $freq
  tran $&tstep $&tstop 0 $&tstep
  let period = 1 / $freq
  let tstart = 16 * period
  let tstop = 24 * period

  let vin = v(phase_inp) - v(phase_inn)
  let vdin = v(divider_inp) - v(divider_inn)
  let vph = v(phase_outp) - v(phase_outn)
  let vdv = v(divider_outp) - v(divider_outn)
  let icc_phase = -i(vcc_phase)
  let icc_divider = -i(vcc_divider)

  * a failed measure keeps its old value, so every result starts as a marker
  foreach name ph_hi_p ph_lo_p ph_hi_n ph_lo_n dv_hi_p dv_lo_p dv_hi_n dv_lo_n ph_icc dv_icc ph_in ph_out dv_in dv_out ph_r1 ph_r4 ph_f1 ph_f2 ph_f3 ph_r2 ph_r3 dv_r1 dv_r4 dv_f1 dv_f2 dv_f3 dv_r2 dv_r3
    let $name = -1
  end

  meas tran ph_icc avg icc_phase from=$&tstart to=$&tstop
  meas tran dv_icc avg icc_divider from=$&tstart to=$&tstop

  * delay from the input crossing to the next output crossing
  meas tran ph_in when vin=0 rise=1 from=$&tstart
  meas tran ph_out when vph=0 rise=1 from=$&ph_in
  meas tran dv_in when vdin=0 rise=1 from=$&tstart
  meas tran dv_out when vdv=0 rise=1 from=$&dv_in

  * duty over three output cycles
  meas tran ph_r1 when vph=0 rise=1 from=$&tstart
  meas tran ph_r2 when vph=0 rise=2 from=$&tstart
  meas tran ph_r3 when vph=0 rise=3 from=$&tstart
  meas tran ph_r4 when vph=0 rise=4 from=$&tstart
  meas tran ph_f1 when vph=0 fall=1 from=$&ph_r1
  meas tran ph_f2 when vph=0 fall=2 from=$&ph_r1
  meas tran ph_f3 when vph=0 fall=3 from=$&ph_r1
  meas tran dv_r1 when vdv=0 rise=1 from=$&tstart
  meas tran dv_r2 when vdv=0 rise=2 from=$&tstart
  meas tran dv_r3 when vdv=0 rise=3 from=$&tstart
  meas tran dv_r4 when vdv=0 rise=4 from=$&tstart
  meas tran dv_f1 when vdv=0 fall=1 from=$&dv_r1
  meas tran dv_f2 when vdv=0 fall=2 from=$&dv_r1
  meas tran dv_f3 when vdv=0 fall=3 from=$&dv_r1

  * levels at the eye centre, a quarter period after the output crossings
  let ph_high_at = ph_r2 + period / 4
  let ph_low_at = ph_f2 + period / 4
  let dv_high_at = dv_r2 + period / 4
  let dv_low_at = dv_f2 + period / 4
  meas tran ph_hi_p find v(phase_outp) at=$&ph_high_at
  meas tran ph_lo_p find v(phase_outp) at=$&ph_low_at
  meas tran ph_hi_n find v(phase_outn) at=$&ph_low_at
  meas tran ph_lo_n find v(phase_outn) at=$&ph_high_at
  meas tran dv_hi_p find v(divider_outp) at=$&dv_high_at
  meas tran dv_lo_p find v(divider_outp) at=$&dv_low_at
  meas tran dv_hi_n find v(divider_outn) at=$&dv_low_at
  meas tran dv_lo_n find v(divider_outn) at=$&dv_high_at

  foreach name ph_hi_p ph_lo_p ph_hi_n ph_lo_n dv_hi_p dv_lo_p dv_hi_n dv_lo_n ph_icc dv_icc ph_in ph_out dv_in dv_out ph_r1 ph_r4 ph_f1 ph_f2 ph_f3 ph_r2 ph_r3 dv_r1 dv_r4 dv_f1 dv_f2 dv_f3 dv_r2 dv_r3
    if $name < 0
      echo "error: measure $name failed at $freq Hz"
      set failures = 1
    end
  end

  let ph_swing = 1000 * min(ph_hi_p - ph_lo_p, ph_hi_n - ph_lo_n)
  let dv_swing = 1000 * min(dv_hi_p - dv_lo_p, dv_hi_n - dv_lo_n)
  let ph_duty = 100 * (ph_f1 + ph_f2 + ph_f3 - ph_r1 - ph_r2 - ph_r3) / (ph_r4 - ph_r1)
  let dv_duty = 100 * (dv_f1 + dv_f2 + dv_f3 - dv_r1 - dv_r2 - dv_r3) / (dv_r4 - dv_r1)
  let ph_delay = 1e12 * (ph_out - ph_in)
  let dv_delay = 1e12 * (dv_out - dv_in)
  let ph_icc_ma = 1000 * ph_icc
  let dv_icc_ma = 1000 * dv_icc

  * crossings of an output that never switched are noise, not edges
  if ph_swing < 100 | dv_swing < 100
    echo "error: an output does not switch at $freq Hz"
    set failures = 1
  end

  * largest vce of every buffer transistor over the run
  let vce = vecmax(v(xphase.ap) - v(xphase.tail1))
  let vce = max(vce, vecmax(v(xphase.an) - v(xphase.tail1)))
  let vce = max(vce, vecmax(v(xphase.s1n) - v(xphase.ap)))
  let vce = max(vce, vecmax(v(xphase.s1p) - v(xphase.an)))
  let vce = max(vce, vecmax(v(phase_outn) - v(xphase.tail2)))
  let vce = max(vce, vecmax(v(phase_outp) - v(xphase.tail2)))
  let vce = max(vce, vecmax(v(xdivider.ap) - v(xdivider.tail1)))
  let vce = max(vce, vecmax(v(xdivider.an) - v(xdivider.tail1)))
  let vce = max(vce, vecmax(v(divider_outn) - v(xdivider.ap)))
  let vce = max(vce, vecmax(v(divider_outp) - v(xdivider.an)))

  if $failures = 0 & $freq = 3.1e9
    echo "phase_swing_mv = $&ph_swing"
    echo "phase_duty_pct = $&ph_duty"
    echo "phase_delay_ps = $&ph_delay"
    echo "phase_icc_ma = $&ph_icc_ma"
    echo "divider_swing_mv = $&dv_swing"
    echo "divider_duty_pct = $&dv_duty"
    echo "divider_delay_ps = $&dv_delay"
    echo "divider_icc_ma = $&dv_icc_ma"
    echo "vce_max_v = $&vce"
  end
  if $failures = 0 & $freq = 4.5e9
    echo "phase_swing_4g5_mv = $&ph_swing"
    echo "phase_duty_4g5_pct = $&ph_duty"
    echo "phase_delay_4g5_ps = $&ph_delay"
    echo "phase_icc_4g5_ma = $&ph_icc_ma"
    echo "divider_swing_4g5_mv = $&dv_swing"
    echo "divider_duty_4g5_pct = $&dv_duty"
    echo "divider_delay_4g5_ps = $&dv_delay"
    echo "divider_icc_4g5_ma = $&dv_icc_ma"
    echo "vce_max_v = $&vce"
  end
  if $failures = 0 & $freq = 5e9
    echo "phase_swing_5g_mv = $&ph_swing"
    echo "phase_duty_5g_pct = $&ph_duty"
    echo "phase_delay_5g_ps = $&ph_delay"
    echo "phase_icc_5g_ma = $&ph_icc_ma"
    echo "divider_swing_5g_mv = $&dv_swing"
    echo "divider_duty_5g_pct = $&dv_duty"
    echo "divider_delay_5g_ps = $&dv_delay"
    echo "divider_icc_5g_ma = $&dv_icc_ma"
    echo "vce_max_v = $&vce"
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
