seacdc comparator: offset, resolve time after overload at a quarter code and a sixteenth, tail headroom and supply, driven by the DAC on the bias cell's VCMC
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice

* TRIALS
* VX at VREF is sampled at 30 us, and trials 0 and 1 (34 us) give the code step and the
* rounding offset. Each of the next two samples takes a trial 0.2 V past the threshold
* (242 from 46 us, 14 from 62 us) and then trial 128, a quarter code to the other side
* (50 and 66 us). The last sample (78 us, trial 129) sits 1.25 codes below the threshold,
* and the DAC's VREF is raised 8 mV and lowered again (80 to 280 us) to carry TOP
* slowly across it both ways. The fine trials repeat the overload pair with trial 128 a
* sixteenth of a code (a quarter LSB at ten bits) from the threshold: 242 from 292 us
* and 128 from 296 us, then 14 from 308 us and 128 from 312 us.
.param tr = 2n
.param ramp = 8m
.param vx_up = {vref*(1 - 127.8/512)}
.param vx_down = {vref*(1 - 127.3/512)}
.param vx_fine_up = {vref*(1 - 127.6/512)}
.param vx_fine_down = {vref*(1 - 127.5/512)}

* SUPPLIES AND RESET
* The comparator has a supply of its own so that its current can be read.
vsupply vdd 0 pwl(0 0 10u {vdd})
vcmpsupply vdd_cmp 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})
rreset reset_source rst_n 200

* DAC DRIVE
* The VX levels are set in the control section from the code step and rounding offset,
* so that each trial 128 is exactly its quarter or sixteenth of a code from the threshold.
vvx vx_source 0 pwl(0 0 10u {vref} 38u {vref} 40u {vx_up} 54u {vx_up} 56u {vx_down}
+ 282u {vx_down} 284u {vx_fine_up} 300u {vx_fine_up} 302u {vx_fine_down})
rvx vx_source vx 200
vsample sample_source 0 pwl(0 0 10u {vdd} 30u {vdd} {30u+tr} 0 38u 0 {38u+tr} {vdd} 46u {vdd} {46u+tr} 0
+ 54u 0 {54u+tr} {vdd} 62u {vdd} {62u+tr} 0 70u 0 {70u+tr} {vdd} 78u {vdd} {78u+tr} 0
+ 282u 0 {282u+tr} {vdd} 292u {vdd} {292u+tr} 0 300u 0 {300u+tr} {vdd} 308u {vdd} {308u+tr} 0)
rsample sample_source sample 200
vb7 b7_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 54u {vdd} {54u+tr} 0 66u 0 {66u+tr} {vdd}
+ 300u {vdd} {300u+tr} 0 312u 0 {312u+tr} {vdd})
vb6 b6_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 50u {vdd} {50u+tr} 0 282u 0 {282u+tr} {vdd} 296u {vdd} {296u+tr} 0)
vb5 b5_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 50u {vdd} {50u+tr} 0 282u 0 {282u+tr} {vdd} 296u {vdd} {296u+tr} 0)
vb4 b4_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 50u {vdd} {50u+tr} 0 282u 0 {282u+tr} {vdd} 296u {vdd} {296u+tr} 0)
vb3 b3_source 0 pwl(0 0 54u 0 {54u+tr} {vdd} 66u {vdd} {66u+tr} 0 300u 0 {300u+tr} {vdd} 312u {vdd} {312u+tr} 0)
vb2 b2_source 0 pwl(0 0 54u 0 {54u+tr} {vdd} 66u {vdd} {66u+tr} 0 300u 0 {300u+tr} {vdd} 312u {vdd} {312u+tr} 0)
vb1 b1_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 50u {vdd} {50u+tr} 0 54u 0 {54u+tr} {vdd} 66u {vdd} {66u+tr} 0
+ 282u 0 {282u+tr} {vdd} 296u {vdd} {296u+tr} 0 300u 0 {300u+tr} {vdd} 312u {vdd} {312u+tr} 0)
vb0 b0_source 0 pwl(0 0 34u 0 {34u+tr} {vdd} 38u {vdd} {38u+tr} 0 70u 0 {70u+tr} {vdd} 282u {vdd} {282u+tr} 0)
rb7 b7_source b7 200
rb6 b6_source b6 200
rb5 b5_source b5 200
rb4 b4_source b4 200
rb3 b3_source b3 200
rb2 b2_source b2 200
rb1 b1_source b1 200
rb0 b0_source b0 200
vramp vref_dac vref pwl(0 0 80u 0 180u {ramp} 280u 0)

* BIAS, DAC, COMPARATOR AND ITS LOAD
xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias
xdac vx vref_dac vcmc top sample b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 dac
xcmp top vcmc out ib_cmp vdd_cmp 0 comparator
cwire out 0 5f
xload out 0 0 vdd vdd out_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(top) v(vcmc) v(vref) v(vx) v(out) v(vdd) v(vdd_cmp) v(xcmp.tail) i(vcmpsupply)

* CODE STEP AND ROUNDING OFFSET
tran 20n 38u
meas tran top_zero find v(top) at=33.9u
meas tran top_one find v(top) at=37.9u
meas tran vcmc_zero find v(vcmc) at=33.9u
meas tran vref_sample find v(vref) at=29.9u
meas tran vx_sample find v(vx) at=29.9u
let code_mv = (top_zero - top_one)*1e3
let input_code = 512*(vref_sample - vx_sample)/vref_sample
let rounding_code = (top_zero - vcmc_zero)*1e3/code_mv - input_code
let vx_up = vref_sample*(1 - (128.25 - rounding_code)/512)
let vx_down = vref_sample*(1 - (127.75 - rounding_code)/512)
let vx_fine_up = vref_sample*(1 - (128.0625 - rounding_code)/512)
let vx_fine_down = vref_sample*(1 - (127.9375 - rounding_code)/512)
let overdrive_mv = 0.25*code_mv
let overdrive_fine_mv = 0.25*code_mv/4
echo "code_mv = $&code_mv"
echo "rounding_offset_code = $&rounding_code"
echo "overdrive_mv = $&overdrive_mv"
echo "overdrive_fine_mv = $&overdrive_fine_mv"
set rounding = $&rounding_code
alterparam vx_up = $&vx_up
alterparam vx_down = $&vx_down
alterparam vx_fine_up = $&vx_fine_up
alterparam vx_fine_down = $&vx_fine_down
reset

tran 20n 316u
meas tran supply find v(vdd) at=37u
let half_level = 0.5*supply
let high_level = 0.7*supply
let low_level = 0.3*supply
set window = 4
set half = $&half_level
set high = $&high_level
set low = $&low_level

* The samples must sit a quarter code from trial 128, or the new VX levels did not apply.
meas tran vref_up find v(vref) at=45.9u
meas tran vx_up_sample find v(vx) at=45.9u
meas tran vref_down find v(vref) at=61.9u
meas tran vx_down_sample find v(vx) at=61.9u
let residue_up_code = 512*(vref_up - vx_up_sample)/vref_up + $rounding - 128
let residue_down_code = 512*(vref_down - vx_down_sample)/vref_down + $rounding - 128
echo "residue_up_code = $&residue_up_code"
echo "residue_down_code = $&residue_down_code"
let good = 1
if (abs(residue_up_code - 0.25) > 0.01) | (abs(residue_down_code + 0.25) > 0.01)
  let good = 0
  echo "error: the fine trials are not a quarter code from the threshold"
end

* RESOLVE AFTER OVERLOAD
* Each fine trial starts from the opposite residue and has one bit period to reach its level.
let tailvds = v(vdd_cmp) - v(xcmp.tail)
meas tran tailmin min tailvds from=38u to=70u
let tail_vds_overload_mv = tailmin*1e3
echo "tail_vds_overload_mv = $&tail_vds_overload_mv"
meas tran lowbefore max v(out) from=49u to=50u
meas tran highbefore min v(out) from=65u to=66u
if (lowbefore > $low) | (highbefore < $high)
  let good = 0
  echo "error: OUT is not at the opposite level before a trial"
end
meas tran upmax max v(out) from=50u to=54u
meas tran downmin min v(out) from=66u to=70u
let resolve_up_us = $window
let resolve_down_us = $window
if upmax > $high
  meas tran up when v(out)=$high rise=1 from=50u to=54u
  let resolve_up_us = (up - 50u)*1e6
else
  echo "resolve_up: OUT stays below 0.7 VDD for the whole $window us window"
end
if downmin < $low
  meas tran down when v(out)=$low fall=1 from=66u to=70u
  let resolve_down_us = (down - 66u)*1e6
else
  echo "resolve_down: OUT stays above 0.3 VDD for the whole $window us window"
end
let resolve_us = max(resolve_up_us, resolve_down_us)
if good
  echo "resolve_up_us = $&resolve_up_us"
  echo "resolve_down_us = $&resolve_down_us"
  echo "resolve_us = $&resolve_us"
end

* KICKBACK ON VCMC
meas tran vcmc_up find v(vcmc) at=49.9u
meas tran vcmc_down find v(vcmc) at=65.9u
meas tran vcmc_up_max max v(vcmc) from=50u to=54u
meas tran vcmc_up_min min v(vcmc) from=50u to=54u
meas tran vcmc_down_max max v(vcmc) from=66u to=70u
meas tran vcmc_down_min min v(vcmc) from=66u to=70u
let kick = max(abs(vcmc_up_max - vcmc_up), abs(vcmc_up_min - vcmc_up))
let kick = max(kick, max(abs(vcmc_down_max - vcmc_down), abs(vcmc_down_min - vcmc_down)))
let vcmc_kick_mv = kick*1e3
echo "vcmc_kick_mv = $&vcmc_kick_mv"

* OFFSET, HEADROOM AND SUPPLY AT THE THRESHOLD
* The trip is read as TOP against VCMC where OUT crosses VDD/2 on the way up and on the
* way down. Their mean is the offset, which cancels the lag of the slow ramp.
meas tran outlow min v(out) from=79u to=80u
meas tran outpeak max v(out) from=80u to=180u
meas tran outend min v(out) from=279u to=280u
if good & (outlow < $half) & (outpeak > $half) & (outend < $half)
  meas tran riseat when v(out)=$half rise=1 from=80u to=180u
  meas tran fallat when v(out)=$half fall=1 from=180u to=280u
  meas tran top_up find v(top) at=$&riseat
  meas tran vcmc_rise find v(vcmc) at=$&riseat
  meas tran top_down find v(top) at=$&fallat
  meas tran vcmc_fall find v(vcmc) at=$&fallat
  meas tran tailtrip find tailvds at=$&riseat
  let isupply = -i(vcmpsupply)
  meas tran ipeak max isupply from=80u to=280u
  let trip_up_mv = (top_up - vcmc_rise)*1e3
  let trip_down_mv = (top_down - vcmc_fall)*1e3
  let offset_signed_mv = 0.5*(trip_up_mv + trip_down_mv)
  let offset_mv = abs(offset_signed_mv)
  let tail_vds_mv = tailtrip*1e3
  let supply_ua = ipeak*1e6
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "supply_ua = $&supply_ua"
else
  echo "error: OUT does not cross VDD/2 both ways while TOP is ramped across VCMC"
end

* FINE TRIALS
* The same checks as the quarter-code trials, on the samples taken at 292 and 308 us.
meas tran vref_fine_up find v(vref) at=291.9u
meas tran vx_fine_up_sample find v(vx) at=291.9u
meas tran vref_fine_down find v(vref) at=307.9u
meas tran vx_fine_down_sample find v(vx) at=307.9u
let residue_fine_up_code = 512*(vref_fine_up - vx_fine_up_sample)/vref_fine_up + $rounding - 128
let residue_fine_down_code = 512*(vref_fine_down - vx_fine_down_sample)/vref_fine_down + $rounding - 128
echo "residue_fine_up_code = $&residue_fine_up_code"
echo "residue_fine_down_code = $&residue_fine_down_code"
let fine_good = 1
if (abs(residue_fine_up_code - 0.0625) > 0.0025) | (abs(residue_fine_down_code + 0.0625) > 0.0025)
  let fine_good = 0
  echo "error: the fine trials are not a sixteenth of a code from the threshold"
end
meas tran tailmin_fine min tailvds from=292u to=316u
let tail_vds_fine_mv = tailmin_fine*1e3
echo "tail_vds_fine_mv = $&tail_vds_fine_mv"
meas tran lowbefore_fine max v(out) from=295u to=296u
meas tran highbefore_fine min v(out) from=311u to=312u
if (lowbefore_fine > $low) | (highbefore_fine < $high)
  let fine_good = 0
  echo "error: OUT is not at the opposite level before a fine trial"
end
meas tran upmax_fine max v(out) from=296u to=300u
meas tran downmin_fine min v(out) from=312u to=316u
let resolve_fine_up_us = $window
let resolve_fine_down_us = $window
if upmax_fine > $high
  meas tran up_fine when v(out)=$high rise=1 from=296u to=300u
  let resolve_fine_up_us = (up_fine - 296u)*1e6
else
  echo "resolve_fine_up: OUT stays below 0.7 VDD for the whole $window us window"
end
if downmin_fine < $low
  meas tran down_fine when v(out)=$low fall=1 from=312u to=316u
  let resolve_fine_down_us = (down_fine - 312u)*1e6
else
  echo "resolve_fine_down: OUT stays above 0.3 VDD for the whole $window us window"
end
let resolve_fine_us = max(resolve_fine_up_us, resolve_fine_down_us)
if fine_good
  echo "resolve_fine_up_us = $&resolve_fine_up_us"
  echo "resolve_fine_down_us = $&resolve_fine_down_us"
  echo "resolve_fine_us = $&resolve_fine_us"
end
rusage time
.endc
.end
