// Real-number model of the Ebemix mixer, one clock tick a time step.
// Each transconductor's gate runs along the waveform that the LO buffer and its
// inverter give it, and the RF reaches the gate through its coupling capacitor onto
// a node whose switch conductance changes over the LO period. The drain current is
// a cubic in the gate's and the drain's departures from their running values, with
// coefficients that follow the waveform; the loads and the buffer bend as cubics.
// Every parameter is read from files that the block simulations of one corner give.
//
// The gate node, for a deviation v from the running gate V0(t):
//   node capacitance  C(V0 + v) = C(t) (1 + a1(t) v + a2(t) v^2), so its charge is
//                     q = C(t) (v + a1 v^2 / 2 + a2 v^3 / 3),
//   switches' current i(v) = g(t) v + s2(t) v^2 + s3(t) v^3, with g = rate * C,
//   dq/dt = C_c drf/dt - i(v).
// Each tick decays q at the linear rate and takes the rest of i(v) explicitly, with v of
// the tick's start; v comes from q by two Newton steps on the charge relation.
`timescale 1ps/1fs

module ebemix_model #(
  parameter int  PHASES = 1250,           // table points over one LO period
  parameter real LO_PERIOD = 1.25e-9,
  parameter real STEP = 1e-12             // seconds per clock tick
) (
  input  logic clock,
  input  real  rfp, rfn,                  // RF pin voltages
  input  real  vdd,
  output real  ifp, ifn
);

  localparam int COLUMNS = 19;
  // column 0 holds the running gate waveform itself, which the equations below never need
  localparam int SHARE = 1, RATE = 2, CAPACITANCE = 3;
  localparam int G1 = 4, G2 = 5, G3 = 6, GDS = 7, GDS2 = 8, GDS3 = 9, G1D = 10, G1DD = 11,
                 G2D = 12, SUPPLY = 13, RATE_SUPPLY = 14, CAP1 = 15, CAP2 = 16, SWITCH2 = 17,
                 SWITCH3 = 18;

  // per-device tables over one LO period, and the LO feedthrough at the IF nodes
  real table_value [0:4*COLUMNS*PHASES-1];
  real feedthrough [0:PHASES-1];

  // scalars
  real coupling_cap [0:3];
  real common_conductance, common_capacitance;
  real differential_conductance, differential_capacitance;
  real load_conductance, load_quadratic, load_cubic, buffer_gain, buffer_pole_hz, buffer_cubic;
  real vdd_nominal, vb_supply_gain, vb_supply_lead_s, lo_delay_per_volt;

  // state
  real gate_charge [0:3];
  real rf_last [0:3];
  real common_dev, differential_dev, output_diff;
  real vdd_last;

  function automatic real lookup(input int device, input int column, input real phase);
    int index, next;
    real fraction;
    index = $floor(phase);
    fraction = phase - index;
    index = index % PHASES;
    next = (index + 1) % PHASES;
    lookup = (1.0 - fraction) * table_value[(device * COLUMNS + column) * PHASES + index]
             + fraction * table_value[(device * COLUMNS + column) * PHASES + next];
  endfunction

  // v from the charge relation v + a1 v^2 / 2 + a2 v^3 / 3 = q / C, two Newton steps from
  // the linear answer
  function automatic real node_voltage(input real linear, input real a1, input real a2);
    real v;
    v = linear;
    repeat (2)
      v = v - (v + a1 * v * v / 2.0 + a2 * v * v * v / 3.0 - linear)
              / (1.0 + a1 * v + a2 * v * v);
    node_voltage = v;
  endfunction

  function automatic real decay(input real rate);
    decay = $exp(-rate * STEP);
  endfunction

  // parameter files
  initial begin : load
    string scalars_path, tables_path, name;
    int file, status, device, column, phase, found;
    real value;

    if (!$value$plusargs("scalars=%s", scalars_path) || !$value$plusargs("tables=%s", tables_path))
      $fatal(1, "model: +scalars= and +tables= are needed");

    file = $fopen(scalars_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", scalars_path);
    name = "";
    found = 0;
    while (name != "end") begin
      status = $fscanf(file, "%s %f\n", name, value);
      if (status != 2) $fatal(1, "model: %s is garbled after %s", scalars_path, name);
      if (name == "coupling_cap_1") begin coupling_cap[0] = value; found++; end
      else if (name == "coupling_cap_2") begin coupling_cap[1] = value; found++; end
      else if (name == "coupling_cap_3") begin coupling_cap[2] = value; found++; end
      else if (name == "coupling_cap_4") begin coupling_cap[3] = value; found++; end
      else if (name == "common_conductance") begin common_conductance = value; found++; end
      else if (name == "common_capacitance") begin common_capacitance = value; found++; end
      else if (name == "differential_conductance") begin differential_conductance = value; found++; end
      else if (name == "differential_capacitance") begin differential_capacitance = value; found++; end
      else if (name == "load_conductance") begin load_conductance = value; found++; end
      else if (name == "load_quadratic") begin load_quadratic = value; found++; end
      else if (name == "load_cubic") begin load_cubic = value; found++; end
      else if (name == "buffer_cubic") begin buffer_cubic = value; found++; end
      else if (name == "buffer_gain") begin buffer_gain = value; found++; end
      else if (name == "buffer_pole_hz") begin buffer_pole_hz = value; found++; end
      else if (name == "vdd") begin vdd_nominal = value; found++; end
      else if (name == "vb_supply_gain") begin vb_supply_gain = value; found++; end
      else if (name == "vb_supply_lead_s") begin vb_supply_lead_s = value; found++; end
      else if (name == "lo_delay_per_volt") begin lo_delay_per_volt = value; found++; end
    end
    $fclose(file);
    if (found != 18) $fatal(1, "model: %s holds %0d of the 18 parameters", scalars_path, found);

    file = $fopen(tables_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", tables_path);
    for (phase = 0; phase < PHASES; phase++) begin
      for (device = 0; device < 4; device++)
        for (column = 0; column < COLUMNS; column++) begin
          status = $fscanf(file, "%f", value);
          if (status != 1) $fatal(1, "model: %s ends early", tables_path);
          table_value[(device * COLUMNS + column) * PHASES + phase] = value;
        end
      status = $fscanf(file, "%f", value);
      if (status != 1) $fatal(1, "model: %s ends early", tables_path);
      feedthrough[phase] = value;
    end
    $fclose(file);

    for (device = 0; device < 4; device++) begin
      gate_charge[device] = 0.0;
      rf_last[device] = 0.0;
    end
    common_dev = 0.0;
    differential_dev = 0.0;
    output_diff = 0.0;
    vdd_last = vdd_nominal;
  end

  always @(posedge clock) begin : step
    real time_s, supply, supply_slope, vb_dev, phase, rf, rate, gate_dev, drain_dev;
    real node_cap, slope1, slope2, linear_v, node_v;
    real current [0:3];
    real side_p, side_n, drain_p, drain_n, common_drive, differential_drive, settle, buffer_in;
    int device;

    time_s = $realtime * 1e-12;
    supply = vdd - vdd_nominal;
    supply_slope = (vdd - vdd_last) / STEP;
    vdd_last = vdd;

    // VB follows the supply with a gain and a lead, the LO edges move with it, and the
    // kick drivers move the gates' edges, plateaus and releases further
    vb_dev = vb_supply_gain * supply + vb_supply_lead_s * supply_slope;
    phase = (time_s - lo_delay_per_volt * supply) / LO_PERIOD;
    phase = (phase - $floor(phase)) * PHASES;
    drain_p = common_dev + differential_dev / 2;
    drain_n = common_dev - differential_dev / 2;

    for (device = 0; device < 4; device++) begin
      // gate node: q = C (v + a1 v^2 / 2 + a2 v^3 / 3), dq/dt = C_c drf/dt - i(v)
      rf = (device == 0 || device == 2) ? rfp : rfn;
      rate = lookup(device, RATE, phase) + lookup(device, RATE_SUPPLY, phase) * supply;
      if (rate < 0.0) rate = 0.0;
      node_cap = lookup(device, CAPACITANCE, phase);
      slope1 = lookup(device, CAP1, phase);
      slope2 = lookup(device, CAP2, phase);
      linear_v = gate_charge[device] / node_cap;
      node_v = node_voltage(linear_v, slope1, slope2);
      gate_charge[device] = (gate_charge[device] + coupling_cap[device] * (rf - rf_last[device]))
                            * decay(rate)
                            - STEP * (rate * node_cap * (node_v - linear_v)
                                      + lookup(device, SWITCH2, phase) * node_v * node_v
                                      + lookup(device, SWITCH3, phase) * node_v * node_v * node_v);
      rf_last[device] = rf;
      gate_dev = node_voltage(gate_charge[device] / node_cap, slope1, slope2)
                 + lookup(device, SHARE, phase) * vb_dev + lookup(device, SUPPLY, phase) * supply;

      // drain current's departure from its running value
      drain_dev = (device == 0 || device == 3) ? drain_p : drain_n;
      current[device] = lookup(device, G1, phase) * gate_dev
                        + lookup(device, G2, phase) * gate_dev * gate_dev
                        + lookup(device, G3, phase) * gate_dev * gate_dev * gate_dev
                        + lookup(device, GDS, phase) * drain_dev
                        + lookup(device, GDS2, phase) * drain_dev * drain_dev
                        + lookup(device, GDS3, phase) * drain_dev * drain_dev * drain_dev
                        + lookup(device, G1D, phase) * gate_dev * drain_dev
                        + lookup(device, G1DD, phase) * gate_dev * drain_dev * drain_dev
                        + lookup(device, G2D, phase) * gate_dev * gate_dev * drain_dev;
    end

    // IF nodes: M1 and M4 draw from IFPC, M2 and M3 from IFNC; the loads bring the supply
    // and bend with the drain's swing
    side_p = current[0] + current[3] - load_quadratic * drain_p * drain_p
             - load_cubic * drain_p * drain_p * drain_p;
    side_n = current[1] + current[2] - load_quadratic * drain_n * drain_n
             - load_cubic * drain_n * drain_n * drain_n;
    common_drive = load_conductance * supply - (side_p + side_n) / 2;
    differential_drive = -(side_p - side_n);
    settle = decay(common_conductance / common_capacitance);
    common_dev = common_dev * settle + common_drive / common_conductance * (1.0 - settle);
    settle = decay(differential_conductance / differential_capacitance);
    differential_dev = differential_dev * settle
                       + differential_drive / differential_conductance * (1.0 - settle);

    // source-follower buffer with its compression and pole, the LO feedthrough riding on
    // the IF nodes
    settle = decay(2.0 * 3.141592653589793 * buffer_pole_hz);
    buffer_in = feedthrough[int'($floor(phase)) % PHASES] + differential_dev;
    output_diff = output_diff * settle
                  + buffer_gain * (buffer_in + buffer_cubic * buffer_in * buffer_in * buffer_in)
                    * (1.0 - settle);
    ifp = output_diff / 2;
    ifn = -output_diff / 2;
  end

endmodule
