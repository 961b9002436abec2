Malbiq bias-electrode loop gain and phase margin
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

* ELECTRODES
* electrode_ohm comes from the row, and the same impedance stands on all three electrodes.
* Wet gel is the fixture's 51 kOhm with 47 nF, and both dry electrodes hold 10 ms (1 MOhm with 10 nF, 10 MOhm with 1 nF).
.param relectrode={electrode_ohm}
.param celectrode={electrode_ohm < 100k ? 47n : 10m / electrode_ohm}

* BODY CAPACITANCE
* The loop is run with the body's 200 pF to earth of the fixture, with it absent (the Gm1 gates alone, as in
* the mains test with the body floating) and at 400 pF (the mains generator's 200 pF in parallel).
* vcm_pm_deg and vcm_gain_50hz_db hold the 200 pF case.

* INJECTION
* The loop is broken at vcommon, between the body and the electrodes to the inputs. The Gm1 gates load that point
* with about a fifth of the body's 200 pF, so a voltage injection alone reads about 1.5 dB high. A current
* injection at the same point is added, and the two ratios are combined (Middlebrook's double injection).
iinject 0 bodyx dc 0 ac 0

.control
set num_threads=1
save body bodyx vcommon#branch
op
set pm_200p = -999
set gain_200p = -999
foreach farad 1e-18 200e-12 400e-12
  alter cbody = $farad

* VOLTAGE INJECTION
  alter iinject ac = 0
  alter vcommon ac = 1
  ac dec 50 1 10meg
  let loop_voltage = -v(body) / v(bodyx)
  set voltage_plot = $curplot

* CURRENT INJECTION
* vcommon's current flows from bodyx into the body side, the rest of the injected current into the electrodes
  alter vcommon ac = 0
  alter iinject ac = 1
  ac dec 50 1 10meg
  let loop_current = i(vcommon) / (1 - i(vcommon))
  let loop_voltage = {$voltage_plot}.loop_voltage
  let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
  let loop_db = db(loop)
  let phase = 180 / pi * ph(loop)

* GAIN AT 50 HZ
  let gain_50hz = -999
  meas ac gain_50hz find loop_db at=50
  if gain_50hz = -999
    echo "error: no loop gain at 50 Hz with cbody $farad"
    quit 1
  end

* PHASE MARGIN
  let f_first = -1
  let f_unity = -1
  meas ac f_first when loop_db=0 cross=1
  meas ac f_unity when loop_db=0 cross=last
  if f_unity = -1
    echo "error: bias-electrode loop has no unity crossing with cbody $farad"
    quit 1
  end
  if abs(f_unity - f_first) > 0.01 * f_unity
    echo "error: bias-electrode loop crosses unity more than once with cbody $farad"
    quit 1
  end
  let phase_at = -999
  meas ac phase_at find phase at=f_unity
  if phase_at = -999
    echo "error: no bias-electrode loop phase at the crossing with cbody $farad"
    quit 1
  end
* ph() lies in -180 to 180 degrees, so a loop whose feedback is positive reads above 180
  let margin = 180 + phase_at
  if margin > 180
    echo "error: bias-electrode loop feedback is positive with cbody $farad"
    quit 1
  end
* The case names are typed out in full, because ngspice reads a variable such as 200p as a number.
  if $farad < 1e-12
    echo "vcm_unity_absent_hz = $&f_unity"
    echo "vcm_gain_50hz_absent_db = $&gain_50hz"
    echo "vcm_pm_absent_deg = $&margin"
  end
  if abs($farad - 200e-12) < 1e-12
    echo "vcm_unity_hz = $&f_unity"
    set pm_200p = "$&margin"
    set gain_200p = "$&gain_50hz"
  end
  if $farad > 300e-12
    echo "vcm_unity_400p_hz = $&f_unity"
    echo "vcm_gain_50hz_400p_db = $&gain_50hz"
    echo "vcm_pm_400p_deg = $&margin"
  end
end
echo "vcm_gain_50hz_db = $gain_200p"
echo "vcm_pm_deg = $pm_200p"
.endc
.end
