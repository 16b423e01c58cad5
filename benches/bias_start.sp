bp_bias unit mirror current 10 us after each start
xdut iovdd iovss vdd vss en bias bp_bias

* First case: iovdd ramps in 10 ns from 1 us, with vdd and en high
vio iovdd 0 pwl(0 0 1u 0 1.01u {vddio})
vcore vdd 0 pwl(0 {vdd} 1 {vdd})
ven en 0 pwl(0 {vdd} 1 {vdd})
vioss iovss 0 0
vcoress vss 0 0

* Supply levels of the corner, for the later cases' sources
vlevel_io level_io 0 {vddio}
vlevel_core level_core 0 {vdd}

* One consumer's unit gate, drain held at 1.2 V
xunit drain bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
vdrain drain 0 1.2

.option itl1=1000
.option klu

.control
* Start times run from the end of each start's edge, 10 us before its read point, to the first time
* the unit current reaches 90 % of its read value, and are negative when it arrives during a slow edge.
* A core under 10 uA at the read point has not started, so 1e9 is printed in place of a time.

* Iovdd ramps of 10 ns, 1 us and 1 ms, read 10 us after iovdd arrives
* Steps of up to 10 ns hold the start times within 1 % of a 5 ns run, where 20 ns moved the last one by 1.7 % at tt.
* The 1 us ramp keeps 5 ns, because its start falls near the ramp's end at ss, and 10 ns moved that start
* time by 1 ns, 6 % of its 16 ns at 125 C.
tran 2n 11.01u 0 10n
meas tran ramp_fast find i(vdrain) at=11.01u > meas.log
let iref_ua = -ramp_fast * 1e6
echo "iref_ua = $&iref_ua"
let start_us = 1e9
if iref_ua > 10
  let limit = 0.9 * ramp_fast
  meas tran reach_fast when i(vdrain)=$&limit fall=1 > meas.log
  let start_us = (reach_fast - 1.01u) * 1e6
end
echo "start_us = $&start_us"
let rail = v(level_io)[0]
set rail_v = $&rail
let core = v(level_core)[0]
set core_v = $&core

alter @vio[pwl] = [ 0 0 1u 0 2u $rail_v ]
tran 2n 12u 0 5n
meas tran ramp_mid find i(vdrain) at=12u > meas.log
let iref_ua = -ramp_mid * 1e6
echo "iref_ua = $&iref_ua"
let start_us = 1e9
if iref_ua > 10
  let limit = 0.9 * ramp_mid
  meas tran reach_mid when i(vdrain)=$&limit fall=1 > meas.log
  let start_us = (reach_mid - 2u) * 1e6
end
echo "start_us = $&start_us"

* The 1 ms ramp runs twice. The first run, with steps of up to 5 us, finds the start. The second puts
* corners on the ramp's own line every 400 ns from 15 us before to 5 us after it, and each corner is a
* breakpoint, so the steps are short only where the start time is read. An abrupt start is then placed
* as closely as with a 200 ns step limit over the whole ramp.
alter @vio[pwl] = [ 0 0 1u 0 1.001m $rail_v ]
foreach pass 1 2
  tran 1u 1.011m 0 5u
  meas tran ramp_slow find i(vdrain) at=1.011m > meas.log
  let iref_ua = -ramp_slow * 1e6
  let start_us = 1e9
  if iref_ua > 10
    let limit = 0.9 * ramp_slow
    meas tran reach_slow when i(vdrain)=$&limit fall=1 > meas.log
    let start_us = (reach_slow - 1.001m) * 1e6
  else
    break
  end
  if $pass = 2
    break
  end

  * corners along the ramp around the start, the ramp's end among them
  set corners = ( 0 0 1u 0 )
  let ramp_end = 1.001m
  let placed = 0
  let corner = reach_slow - 15u
  while corner < reach_slow + 5u
    if corner > ramp_end
      if placed = 0
        set corners = ( $corners 1.001m $rail_v )
        let placed = 1
      end
    end
    if abs(corner - ramp_end) > 100n
      if corner > 1.1u
        let level = $rail_v * (corner - 1u) / 1m
        if corner > ramp_end
          let level = $rail_v
        end
        set corners = ( $corners $&corner $&level )
      end
    end
    let corner = corner + 400n
  end
  if placed = 0
    set corners = ( $corners 1.001m $rail_v )
  end
  alter @vio[pwl] = [ $corners ]
end
echo "iref_ua = $&iref_ua"
echo "start_us = $&start_us"

* En rising at 5 us with iovdd settled at 3.0 and 3.6 V
alter @ven[pwl] = [ 0 0 5u 0 5.01u $core_v ]
alter @vio[pwl] = [ 0 3.0 1 3.0 ]
tran 2n 15.01u 0 10n
meas tran en_low find i(vdrain) at=15.01u > meas.log
let iref_ua = -en_low * 1e6
echo "iref_ua = $&iref_ua"
let start_us = 1e9
if iref_ua > 10
  let limit = 0.9 * en_low
  meas tran reach_en_low when i(vdrain)=$&limit fall=1 > meas.log
  let start_us = (reach_en_low - 5.01u) * 1e6
end
echo "start_us = $&start_us"

* Raise gmin for this start alone, because at ss -40 C the extracted netlist's operating point with
* en low at 3.6 V does not converge at the default 1e-12 and the runner refuses the transient fallback.
alter @vio[pwl] = [ 0 3.6 1 3.6 ]
option gmin=1e-11
tran 2n 15.01u 0 10n
option gmin=1e-12
meas tran en_high find i(vdrain) at=15.01u > meas.log
let iref_ua = -en_high * 1e6
echo "iref_ua = $&iref_ua"
let start_us = 1e9
if iref_ua > 10
  let limit = 0.9 * en_high
  meas tran reach_en_high when i(vdrain)=$&limit fall=1 > meas.log
  let start_us = (reach_en_high - 5.01u) * 1e6
end
echo "start_us = $&start_us"

* Vdd rising in 1 us from 5 us after iovdd, with en following vdd
alter @vio[pwl] = [ 0 $rail_v 1 $rail_v ]
alter @vcore[pwl] = [ 0 0 5u 0 6u $core_v ]
alter @ven[pwl] = [ 0 0 5u 0 6u $core_v ]
tran 2n 16u 0 10n
meas tran vdd_late find i(vdrain) at=16u > meas.log
let iref_ua = -vdd_late * 1e6
echo "iref_ua = $&iref_ua"
let start_us = 1e9
if iref_ua > 10
  let limit = 0.9 * vdd_late
  meas tran reach_vdd_late when i(vdrain)=$&limit fall=1 > meas.log
  let start_us = (reach_vdd_late - 6u) * 1e6
end
echo "start_us = $&start_us"
.endc
.end
