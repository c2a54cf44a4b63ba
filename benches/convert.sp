seacdc convert: whole circuit at 100, 130 and 100 kPa in consecutive frames
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice
.include cells/dac.spice
.include cells/comparator.spice
.include cells/seacdc.spice
.include benches/ctrl_cosim.sp
.include benches/fixture.sp
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl.vvp"]

* SENSOR
* 100 kPa, with 30 kPa more in the second frame only
csensor exc sense {5.19p + 55f*100}
cstep exc step {55f*30}
sstep step sense stepon 0 sensorstep
vstepon stepon 0 pwl(0 0 86.5u 0 86.502u {vdd} 150.5u {vdd} 150.502u 0)

.control
set num_threads=1
set xtrtol=7
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(exc) v(vref) v(vdd) v(vref_source) i(vsupply) i(vvref) v(xdut.vcm) v(xdut.vcmc) v(xdut.top)
tran 1u 244u
rusage time
let good = 1
let codes = vector(3)
meas tran vsup find v(vdd) at=243.5u

* code bits while DONE is high, a clear logic level each
let index = 0
foreach reading 115.5u 179.5u 243.5u
  meas tran donelevel find v(done) at=$reading
  if donelevel < 0.7*vsup
    let good = 0
    echo "error: DONE is low at $reading"
  end
  let code = 0
  let weight = 128
  foreach bit code7 code6 code5 code4 code3 code2 code1 code0
    meas tran level find v($bit) at=$reading
    if level > 0.7*vsup
      let code = code + weight
    else
      if level > 0.3*vsup
        let good = 0
        echo "error: $bit at $&level V is no logic level at $reading"
      end
    end
    let weight = weight/2
  end
  let codes[index] = code
  let index = index + 1
end

* DONE once a frame from the second frame on
meas tran doneearly max v(done) from=22u to=113u
meas tran donegap1 max v(done) from=119u to=177u
meas tran donegap2 max v(done) from=183u to=241u
if (doneearly > 0.3*vsup) | (donegap1 > 0.3*vsup) | (donegap2 > 0.3*vsup)
  let good = 0
  echo "error: DONE high outside r8 to r9"
end

* power over the second frame, r8 to r8
meas tran ivdd avg i(vsupply) from=50u to=114u
meas tran ivref avg i(vvref) from=50u to=114u
meas tran vrefsource find v(vref_source) at=112u
let microwatts = -(vsup*ivdd + vrefsource*ivref)*1e6

* reference nodes at the first f7 against the second, EXC at f7
meas tran vcm1 find v(xdut.vcm) at=48u
meas tran vcm2 find v(xdut.vcm) at=112u
meas tran vcmc1 find v(xdut.vcmc) at=48u
meas tran vcmc2 find v(xdut.vcmc) at=112u
meas tran vexc find v(exc) at=112u
meas tran vrefin find v(vref) at=112u
let vcm_uv = abs(vcm1 - vcm2)*1e6
let vcmc_uv = abs(vcmc1 - vcmc2)*1e6
let exc_mv = abs(vexc - vrefin)*1e3

* top plate low point, every r0 and r8 after the first
meas tran topmin min v(xdut.top) from=50u to=244u

* VCMC just before every r0, when the DAC takes its sample, against the second f7
let vcmc_r0_uv = 0
foreach reading 81.99u 145.99u 209.99u
  meas tran vcmcr0 find v(xdut.vcmc) at=$reading
  let vcmc_r0_uv = max(vcmc_r0_uv, abs(vcmcr0 - vcmc2)*1e6)
  let vcmcr0 = -1
end

if good
  let code_100 = codes[0]
  let code_130 = codes[1]
  let code_100_again = codes[2]
  let error = abs(codes[0] - 15)
  if abs(codes[1] - 241) > error
    let error = abs(codes[1] - 241)
  end
  if abs(codes[2] - 15) > error
    let error = abs(codes[2] - 15)
  end
  let offset = abs(codes[0] - 15.1)
  let memory = abs(codes[2] - codes[0])
  echo "code_100 = $&code_100"
  echo "code_130 = $&code_130"
  echo "code_100_again = $&code_100_again"
  echo "code_error_lsb = $&error"
  echo "offset_lsb = $&offset"
  echo "frame_memory_lsb = $&memory"
  echo "power_uw = $&microwatts"
  echo "vcm_first_f7_uv = $&vcm_uv"
  echo "vcmc_first_f7_uv = $&vcmc_uv"
  echo "exc_f7_error_mv = $&exc_mv"
  echo "top_min_v = $&topmin"
  echo "vcmc_r0_error_uv = $&vcmc_r0_uv"
end
.endc
.end
