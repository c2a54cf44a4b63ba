// Real-number model of the seacdc analog path, from the sensor to the comparator output.
`timescale 1ns / 1ps

module seacdc_model (
    input  logic       phi1, phi1d, phi2, az, sample,
    input  logic [7:0] trial,
    output logic       cmp
);

  real pressure_kpa = 100.0;  // bench sensor pressure, written hierarchically by a testbench

  // PARAMETERS
  // Every value can be set by a plusarg of the same name. An absent gain or bandwidth
  // stays infinite, and every other default is the ideal converter.
  real vref_v             = 0.9;
  real vcm_v              = 0.225;
  real sensor_pf          = 5.19;   // bench sensor at zero pressure
  real sensor_ff_per_kpa  = 55.0;
  real cf_pf              = 1.87;
  real cref_pf            = 10.58;
  real cvg_pf             = 2.0;    // rest of the virtual ground: pad, wiring, op-amp input
  real cvc_inverse_gain   = 0.0;
  real cvc_tau_reset_ns   = 0.0;
  real cvc_gbw_mhz        = 0.0;    // 0 is read as infinite
  real cvc_offset_mv      = 0.0;
  real reset_injection_fc = 0.0;    // charge into the virtual ground as PHI1 opens
  real exc_release_mv     = 0.0;    // EXC shift as PHI1D opens with PHI2 low
  real plate_release_mv   = 0.0;    // Cref plate shift as PHI1D opens
  real ca_pf              = 2.0;
  real cb_pf              = 4.0;
  real csum_pf            = 0.0;    // rest of the summing node
  real sca_inverse_gain   = 0.0;
  real sca_offset_mv      = 0.0;
  real az_injection_fc    = 0.0;    // charge into the summing node as AZ opens
  real dac_weight [8];              // units of the switched groups, LSB first
  real dac_fixed_units    = 257.0;  // fixed half and dummy
  real dac_half_units     = 0.5;
  real dac_top_units      = 0.0;    // parasitic at the top plate, in units
  real cmp_offset_mv      = 0.0;    // trip point of TOP against VCMC

  // STATE
  real vcv_from, vcv_to, vcv_since, vcv_tau;
  real vg_charge;                   // charge held at the virtual ground while PHI1 is low
  real exc_v, plate_v;
  real sum_charge;                  // charge held at the summing node while AZ is low
  real vx_sampled;
  logic held;                       // DAC holds a sample

  // PLUSARGS
  function automatic real plusarg(input string name, input real present);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      return given;
    return present;
  endfunction

  function automatic real inverse(input string name, input real present);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      return given == 0.0 ? 0.0 : 1.0 / given;
    return present;
  endfunction

  initial begin
    for (int bit_index = 0; bit_index < 8; bit_index++)
      dac_weight[bit_index] = 2.0 ** bit_index;

    vref_v = plusarg("vref_v", vref_v);
    vcm_v = vref_v / 4.0;
    vcm_v = plusarg("vcm_v", vcm_v);
    sensor_pf = plusarg("sensor_pf", sensor_pf);
    sensor_ff_per_kpa = plusarg("sensor_ff_per_kpa", sensor_ff_per_kpa);
    cf_pf = plusarg("cf_pf", cf_pf);
    cref_pf = plusarg("cref_pf", cref_pf);
    cvg_pf = plusarg("cvg_pf", cvg_pf);
    cvc_inverse_gain = inverse("cvc_opamp_gain", cvc_inverse_gain);
    cvc_tau_reset_ns = plusarg("cvc_tau_reset_ns", cvc_tau_reset_ns);
    cvc_gbw_mhz = plusarg("cvc_gbw_mhz", cvc_gbw_mhz);
    cvc_offset_mv = plusarg("cvc_offset_mv", cvc_offset_mv);
    reset_injection_fc = plusarg("reset_injection_fc", reset_injection_fc);
    exc_release_mv = plusarg("exc_release_mv", exc_release_mv);
    plate_release_mv = plusarg("plate_release_mv", plate_release_mv);
    ca_pf = plusarg("ca_pf", ca_pf);
    cb_pf = plusarg("cb_pf", cb_pf);
    csum_pf = plusarg("csum_pf", csum_pf);
    sca_inverse_gain = inverse("sca_opamp_gain", sca_inverse_gain);
    sca_offset_mv = plusarg("sca_offset_mv", sca_offset_mv);
    az_injection_fc = plusarg("az_injection_fc", az_injection_fc);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      dac_weight[bit_index] = plusarg($sformatf("dac_w%0d", bit_index), dac_weight[bit_index]);
    dac_fixed_units = plusarg("dac_fixed_units", dac_fixed_units);
    dac_half_units = plusarg("dac_half_units", dac_half_units);
    dac_top_units = plusarg("dac_top_units", dac_top_units);
    cmp_offset_mv = plusarg("cmp_offset_mv", cmp_offset_mv);

    exc_v = vref_v;
    plate_v = 0.0;
    vcv_from = reset_level();
    vcv_to = vcv_from;
    vcv_since = 0.0;
    vcv_tau = 0.0;
    vg_charge = 0.0;
    sum_charge = 0.0;
    vx_sampled = vref_v;
    held = 1'b0;

    cmp = top_v() > 1e-3 * cmp_offset_mv;
    if ($test$plusargs("report"))
      report();
  end

  // CONVERTER
  function automatic real sensor_f();
    return (sensor_pf + 1e-3 * sensor_ff_per_kpa * pressure_kpa) * 1e-12;
  endfunction

  function automatic real vg_total_f();
    return sensor_f() + (cref_pf + cf_pf + cvg_pf) * 1e-12;
  endfunction

  // Reset: the op-amp follows itself through the switch, with its offset.
  function automatic real reset_level();
    return (vcm_v + 1e-3 * cvc_offset_mv) / (1.0 + cvc_inverse_gain);
  endfunction

  // Transfer: the charge held at the virtual ground against the excitation levels,
  // with VG = VCM + offset - VCV/A from the op-amp's finite gain.
  function automatic real transfer_level();
    real positive = vcm_v + 1e-3 * cvc_offset_mv;
    return (vg_total_f() * positive - vg_charge - sensor_f() * exc_v - cref_pf * 1e-12 * plate_v)
           / (cf_pf * 1e-12 + vg_total_f() * cvc_inverse_gain);
  endfunction

  function automatic real transfer_tau();
    if (cvc_gbw_mhz <= 0.0)
      return 0.0;
    return 1e3 * vg_total_f() / (2.0 * 3.141592653589793 * cvc_gbw_mhz * cf_pf * 1e-12);
  endfunction

  function automatic real vcv_now();
    real elapsed = $realtime - vcv_since;
    if (vcv_tau <= 0.0)
      return vcv_to;
    return vcv_to + (vcv_from - vcv_to) * $exp(-elapsed / vcv_tau);
  endfunction

  function automatic void settle_to(input real level, input real tau);
    vcv_from = vcv_now();
    vcv_to = level;
    vcv_since = $realtime;
    vcv_tau = tau;
  endfunction

  function automatic void excitation_moved();
    if (!phi1)
      settle_to(transfer_level(), transfer_tau());
  endfunction

  always @(posedge phi1)
    settle_to(reset_level(), cvc_tau_reset_ns);

  // The switch opens with VG at the VCV level, and its channel charge stays on VG.
  always @(negedge phi1) begin
    real vg;
    vg = vcv_now();
    vg_charge = vg_total_f() * vg - sensor_f() * exc_v - cref_pf * 1e-12 * plate_v
                - cf_pf * 1e-12 * vg + 1e-15 * reset_injection_fc;
    settle_to(transfer_level(), transfer_tau());
  end

  always @(posedge phi1d) begin
    exc_v = vref_v;
    plate_v = 0.0;
    excitation_moved();
  end

  // Released nodes float, so only the switches' own charge moves them.
  always @(negedge phi1d)
    if (!phi2) begin
      exc_v += 1e-3 * exc_release_mv;
      plate_v += 1e-3 * plate_release_mv;
      excitation_moved();
    end

  always @(posedge phi2) begin
    exc_v = 0.0;
    plate_v = vref_v;
    excitation_moved();
  end

  // DIFFERENCE AMPLIFIER
  // In autozero the summing node sits at the op-amp's own input level. Once AZ opens it
  // holds its charge, and the amplify loop gives VX from that charge and VCV.
  function automatic real sum_total_f();
    return (ca_pf + cb_pf + csum_pf) * 1e-12;
  endfunction

  function automatic real sum_level();
    return (vcm_v + 1e-3 * sca_offset_mv) / (1.0 + sca_inverse_gain);
  endfunction

  function automatic real vx_now();
    real positive = vcm_v + 1e-3 * sca_offset_mv;
    if (az)
      return sum_level();
    return (sum_total_f() * positive - sum_charge - ca_pf * 1e-12 * vcv_now())
           / (cb_pf * 1e-12 + sum_total_f() * sca_inverse_gain);
  endfunction

  always @(negedge az) begin
    real level;
    level = sum_level();
    sum_charge = sum_total_f() * level - ca_pf * 1e-12 * vcv_now() - cb_pf * 1e-12 * vref_v
                 + 1e-15 * az_injection_fc;
  end

  // DAC AND COMPARATOR
  always @(negedge sample) begin
    vx_sampled = vx_now();
    held = 1'b1;
  end

  always @(posedge sample)
    held = 1'b0;

  function automatic real top_units();
    real units = dac_fixed_units + dac_half_units + dac_top_units;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      units += dac_weight[bit_index];
    return units;
  endfunction

  // Top plate against VCMC. Fixed units and clear trial bits go from VX to VREF, set
  // bits to ground, and the half unit from ground to VREF.
  function automatic real top_v();
    real charge;
    if (!held)
      return 0.0;
    charge = dac_fixed_units * (vref_v - vx_sampled) + dac_half_units * vref_v;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      charge += dac_weight[bit_index] * ((trial[bit_index] ? 0.0 : vref_v) - vx_sampled);
    return charge / top_units();
  endfunction

  always @(held or trial or vx_sampled)
    cmp = top_v() > 1e-3 * cmp_offset_mv;

  // Held sample as a code before the SAR rounds it: the units that the trials must move
  // to bring the top plate to the trip point, in mean steps and less half a step.
  function automatic real sampled_code();
    real switched = 0.0;
    real units = dac_fixed_units * (vref_v - vx_sampled) + dac_half_units * vref_v;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      switched += dac_weight[bit_index];
    units += switched * (vref_v - vx_sampled);
    units -= 1e-3 * cmp_offset_mv * top_units();
    return units / vref_v / (switched / 255.0) - 0.5;
  endfunction

  // REPORT
  function automatic void report();
    real beta = cf_pf * 1e-12 / vg_total_f();
    real switched = 0.0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      switched += dac_weight[bit_index];
    $display("model_cvc_beta = %.5f", beta);
    $display("model_cvc_tau_ns = %.2f", transfer_tau());
    $display("model_sca_gain = %.6f",
             ca_pf / (cb_pf + sum_total_f() * 1e12 * sca_inverse_gain));
    $display("model_code_mv = %.5f", 1e3 * vref_v / top_units());
    $display("model_dac_switched_units = %.4f", switched);
  endfunction

endmodule
