seacdc comparator: offset, resolve time after overload, tail headroom, supply, noise
.include cells/comparator.spice

* KLU is unreliable in .noise, so the sparse solver is used
.options sparse

* TRIALS
.param residue = 0.2
.param overdrive = 0.44m
.param tr = 2n

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ib 0 5u

* INPUTS
* INN is VCMC behind its divider impedance. INP is the DAC top plate, the sum of a
* base level (swept for the offset) and the trials relative to VCMC.
vvcmc vcmc_source 0 {vref/4}
rvcmc vcmc_source inn 1k
cvcmc inn 0 200p
vbase base 0 {vref/4} ac 1
vstep top_source base pwl(0 0 1u 0 {1u+tr} {-residue} 10u {-residue} {10u+tr} {overdrive}
+ 14u {overdrive} {14u+tr} {residue} 24u {residue} {24u+tr} {-overdrive})
rtop top_source inp 1k
ctop inp 0 1p

* COMPARATOR AND ITS LOAD
xcmp inp inn out ib vdd 0 comparator
cwire out 0 5f
cgate out 0 2f

.control
set num_threads=1
set window = 4
op
let supply = v(vdd)
let vcmc = v(inn)
let low = vcmc - 10m
let high = vcmc + 10m
let half = 0.5*supply
let top = 0.7*supply
let bottom = 0.3*supply
set vcmc = $&vcmc
set low = $&low
set high = $&high
set half = $&half
set top = $&top
set bottom = $&bottom

* OFFSET, HEADROOM AND SUPPLY AT THE THRESHOLD
* Supply is the peak over the sweep, so it holds the inverter's crossbar current.
dc vbase $low $high 2u
meas dc outlow min v(out)
meas dc outhigh max v(out)
let trip = $vcmc
if (outlow < $half) & (outhigh > $half)
  meas dc trip when v(out)=$half cross=1
else
  echo "error: OUT does not cross VDD/2 within 10 mV of VCMC"
end
set trip = $&trip
let tailvds = v(vdd) - v(xcmp.tail)
let isupply = -i(vsupply)
meas dc tailtrip find tailvds at=$trip
meas dc ipeak max isupply
let offset_signed_mv = (trip - $vcmc)*1e3
let offset_mv = abs(offset_signed_mv)
let tail_vds_mv = tailtrip*1e3
let supply_ua = ipeak*1e6
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "supply_ua = $&supply_ua"

* RESOLVE AFTER OVERLOAD
* Each trial starts from the opposite residue and has one bit period to reach its level.
tran 2n 28u
let tailvds = v(vdd) - v(xcmp.tail)
meas tran tailmin min tailvds
let tail_vds_overload_mv = tailmin*1e3
echo "tail_vds_overload_mv = $&tail_vds_overload_mv"
meas tran lowbefore max v(out) from=9u to=10u
meas tran highbefore min v(out) from=23u to=24u
if (lowbefore > $bottom) | (highbefore < $top)
  echo "error: OUT is not at the opposite level before a trial"
end
meas tran upmax max v(out) from=10u to=14u
meas tran downmin min v(out) from=24u to=28u
let resolve_up_us = $window
let resolve_down_us = $window
if upmax > $top
  meas tran up when v(out)=$top rise=1 from=10u to=14u
  let resolve_up_us = (up - 10u)*1e6
else
  echo "resolve_up: OUT stays below 0.7 VDD for the whole $window us window"
end
if downmin < $bottom
  meas tran down when v(out)=$bottom fall=1 from=24u to=28u
  let resolve_down_us = (down - 24u)*1e6
else
  echo "resolve_down: OUT stays above 0.3 VDD for the whole $window us window"
end
let resolve_us = max(resolve_up_us, resolve_down_us)
echo "resolve_up_us = $&resolve_up_us"
echo "resolve_down_us = $&resolve_down_us"
echo "resolve_us = $&resolve_us"

* INPUT-REFERRED NOISE AT THE THRESHOLD
* Integrated from 10 Hz to 1 MHz, twice the noise bandwidth of a 1 us decision, and
* taken at the second-stage output, where the gain is still linear.
alter vbase dc = $trip
noise v(xcmp.out2) vbase dec 20 10 1meg
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"
rusage time
.endc
.end
