seacdc convert: whole circuit at 100 and 130 kPa, one conversion each
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice
.include cells/dac.spice
.include cells/comparator.spice
.include build/ctrl/ctrl.spice
.include cells/seacdc.spice
.include benches/fixture.sp

.control
set num_threads=1
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(exc) v(vref) v(vdd) v(vref_source) i(vsupply) i(vvref) v(xdut.vcm) v(xdut.vcmc)
let codes = vector(2)
let good = 1
let power = 0
let index = 0
foreach pressure 100 130
  let sensor = 5.19p + 55f*$pressure
  alter csensor = $&sensor
  tran 1u 116u
  rusage time

  * code bits on the first DONE, a clear logic level each
  meas tran vsup find v(vdd) at=115.5u
  meas tran donelevel find v(done) at=115.5u
  meas tran doneearly max v(done) from=22u to=113u
  let code = 0
  let weight = 128
  foreach bit code7 code6 code5 code4 code3 code2 code1 code0
    meas tran level find v($bit) at=115.5u
    if level > 0.7*vsup
      let code = code + weight
    else
      if level > 0.3*vsup
        let good = 0
        echo "error: $bit at $&level V is no logic level"
      end
    end
    let weight = weight/2
  end
  if (donelevel < 0.7*vsup) | (doneearly > 0.3*vsup)
    let good = 0
    echo "error: DONE was not high at the first r8 of the second frame alone"
  end
  let codes[index] = code
  echo "code_$pressure = $&code"

  * power over one frame, r8 to r8
  meas tran ivdd avg i(vsupply) from=50u to=114u
  meas tran ivref avg i(vvref) from=50u to=114u
  meas tran vrefsource find v(vref_source) at=112u
  let watts = -(vsup*ivdd + vrefsource*ivref)
  if watts > power
    let power = watts
  end

  * review checks: reference nodes at the first f7, EXC settled at f7
  meas tran vcm1 find v(xdut.vcm) at=48u
  meas tran vcm2 find v(xdut.vcm) at=112u
  meas tran vcmc1 find v(xdut.vcmc) at=48u
  meas tran vcmc2 find v(xdut.vcmc) at=112u
  meas tran vexc find v(exc) at=112u
  meas tran vrefin find v(vref) at=112u
  let vcm_uv = abs(vcm1 - vcm2)*1e6
  let vcmc_uv = abs(vcmc1 - vcmc2)*1e6
  let exc_mv = abs(vexc - vrefin)*1e3
  echo "vcm_first_f7_uv_$pressure = $&vcm_uv"
  echo "vcmc_first_f7_uv_$pressure = $&vcmc_uv"
  echo "exc_f7_error_mv_$pressure = $&exc_mv"
  let index = index + 1
end

if good
  let error = max(abs(codes[0] - 15), abs(codes[1] - 241))
  let offset = abs(codes[0] - 15.1)
  let microwatts = power*1e6
  echo "code_error_lsb = $&error"
  echo "offset_lsb = $&offset"
  echo "power_uw = $&microwatts"
end
.endc
.end
