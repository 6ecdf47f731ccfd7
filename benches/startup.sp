startup: bias generator start-up from every node at 0 V and from PD
* ----------------------------------------------------------------------------
* startup.sp : bias start-up testbench
* ----------------------------------------------------------------------------
.option num_threads=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
* Every node starts at 0 V (uic) and the supplies ramp up in 10 ns. Copy 1
* has PD low throughout. Copy 2 is held in PD until 200 ns, so it starts
* from the zero-current state that PD leaves behind.
VDD   vdd     0 pwl(0 0 10n {vdd})
VRP   vrp_src 0 pwl(0 0 10n {vrefp})
VRN   vrn_src 0 pwl(0 0 10n {vrefn})
RRP   vrp_src vrefp 10
RRN   vrn_src vrefn 10
VPD1  pd1     0 0
VPD2  pd2_src 0 pwl(0 0 10n {vdd} 200n {vdd} 201n 0)
RPD2  pd2_src pd2 50

* ---------------------------------------------------------------- blocks ---
XB1   vdd 0 pd1 vrefp vrefn ib11 ib12 cm1 ok1 bias
XB2   vdd 0 pd2 vrefp vrefn ib21 ib22 cm2 ok2 bias

* ---------------------------------------------------------------- loads ---
* Each opamp takes its bias into a diode-connected NMOS. The ammeters sit
* in series with the diodes.
VM11  ib11 d11 0
VM12  ib12 d12 0
VM21  ib21 d21 0
VM22  ib22 d22 0
XL11  d11 d11 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=2.4p ad=1.9p ps=14.7u pd=10.8u
XL12  d12 d12 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=2.4p ad=1.9p ps=14.7u pd=10.8u
XL21  d21 d21 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=2.4p ad=1.9p ps=14.7u pd=10.8u
XL22  d22 d22 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=2.4p ad=1.9p ps=14.7u pd=10.8u
XC1   cm1 0 cap_cmim w=8u l=8u
XC2   cm2 0 cap_cmim w=8u l=8u
CK1   ok1 0 5f
CK2   ok2 0 5f

.control
set num_threads=1
save v(vdd) i(vm11) i(vm12) i(vm21) i(vm22) v(cm1) v(cm2) v(ok1) v(ok2)
tran 1n 4u uic

* ------------------------------------------------------- settling time ---
* Final values are read at 4 us. A signal settles at its last crossing of
* the 2% band. A copy that never starts, or is still moving at the end,
* reports 99 us.
let tstop = 4u
let vhalf = 0.5 * v(vdd)[length(v(vdd)) - 1]
let worst_1 = 0
let worst_2 = 0
foreach copy 1 2
  foreach signal 1 2 3
    if $signal = 3
      let wave = v(cm$copy)
    else
      let wave = i(vm$copy$signal)
    end
    let final = wave[length(wave) - 1]
    meas tran before find wave at=3.5u
    let settle = 99
    if abs(final) > 0
      let drift = abs(before / final - 1)
      let error = abs(wave / final - 1)
      let started = 1
      if $signal < 3
        if final < 25u
          let started = 0
        end
      else
        if final < 0.3
          let started = 0
        end
      end
      if started = 1
        if drift < 0.002
          meas tran last when error=0.02 cross=last
          let settle = last * 1e6
        end
      end
    end
    if $copy = 2
      let settle = settle - 0.2
      if settle > worst_2
        let worst_2 = settle
      end
    else
      if settle > worst_1
        let worst_1 = settle
      end
    end
    let final_$copy$signal = final
  end
end
let time_us = worst_1
if worst_2 > worst_1
  let time_us = worst_2
end
echo "time_ramp_us = $&worst_1"
echo "time_pd_us = $&worst_2"
echo "time_us = $&time_us"

* ------------------------------------------------------------ ready flag ---
let ok_a = 99
let ok_b = 99
let rise_a = 0
if v(ok1)[length(v(ok1)) - 1] > vhalf
  meas tran rise_a when v(ok1)=$&vhalf rise=last
  let ok_a = rise_a * 1e6
end
if v(ok2)[length(v(ok2)) - 1] > vhalf
  meas tran rise_b when v(ok2)=$&vhalf rise=last
  let ok_b = rise_b * 1e6 - 0.2
end
let bias_ok_us = ok_a
if ok_b > ok_a
  let bias_ok_us = ok_b
end
echo "bias_ok_ramp_us = $&ok_a"
echo "bias_ok_pd_us = $&ok_b"
echo "bias_ok_us = $&bias_ok_us"

* The bias current at the flag's rise, against its final value
let ok_error_pct = 99
if ok_a < 99
  meas tran at_flag find i(vm11) at=$&rise_a
  let ok_error_pct = (1 - at_flag / final_11) * 100
end
echo "ok_error_pct = $&ok_error_pct"

* ------------------------------------------------------- final values ---
let ibop1_ua = final_11 * 1e6
let ibop2_ua = final_12 * 1e6
let vcmref_v = final_13
echo "ibop1_ua = $&ibop1_ua"
echo "ibop2_ua = $&ibop2_ua"
echo "vcmref_v = $&vcmref_v"
rusage time
.endc
.end
