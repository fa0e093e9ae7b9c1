// Real-number model of the Soarelle macro, advanced one 0.5 ns step a clock.

package soarelle_model_pkg;

  localparam real STEP = 0.5e-9;
  localparam real PI = 3.14159265358979323846;
  localparam real LONG_AGO = 1.0;   // s, EN high since before the run

  // PARAMETER RULES
  localparam int ANY = 0;
  localparam int POSITIVE = 1;
  localparam int NONNEGATIVE = 2;
  localparam int NONZERO = 3;

  // SENSOR KINDS
  localparam int SENSOR_FULL = 0;
  localparam int SENSOR_OPEN = 1;
  localparam int SENSOR_DC = 2;

  // The harness looks the name up in the parameter file and checks it against the rule.
  import "DPI-C" function real soarelle_parameter(input string name, input int rule);

endpackage


// ONE REAL POLE
// Every port carries the value at the new step. The bilinear map is not prewarped, because the
// tones lie far below every corner and it is the tone's own frequency that must map exactly.
module soarelle_lowpass (
  input  logic clk,
  input  logic rst,
  input  real  corner_hz,
  input  real  x,
  output real  y
);
  import soarelle_model_pkg::*;

  real x_last, y_last, k;

  assign k = PI * corner_hz * STEP;
  assign y = ((1.0 - k) * y_last + k * (x + x_last)) / (1.0 + k);

  always_ff @(posedge clk)
    if (rst) begin
      x_last <= 0.0;
      y_last <= 0.0;
    end else begin
      x_last <= x;
      y_last <= y;
    end

endmodule


// SERIES R, L AND C
// Trapezoidal companion of one branch, whose current at the new step is conductance * voltage + history.
// The resistor stays algebraic, so a branch without L or C has no spurious alternating mode.
module soarelle_branch (
  input  logic clk,
  input  logic rst,
  input  logic connected,
  input  real  resistance,
  input  real  inductance,
  input  real  elastance,     // 1/C, zero for no capacitor
  input  real  voltage,
  output real  conductance,
  output real  history,
  output real  current
);
  import soarelle_model_pkg::*;

  real current_last, inductor_last, capacitor_last;
  real inductor_gain, capacitor_gain;

  assign inductor_gain = 2.0 * inductance / STEP;
  assign capacitor_gain = 0.5 * STEP * elastance;
  assign conductance = connected ? 1.0 / (resistance + inductor_gain + capacitor_gain) : 0.0;
  assign history = conductance * ((inductor_gain - capacitor_gain) * current_last + inductor_last
                                  - capacitor_last);
  assign current = conductance * voltage + history;

  always_ff @(posedge clk)
    if (rst) begin
      current_last <= 0.0;
      inductor_last <= 0.0;
      capacitor_last <= 0.0;
    end else begin
      current_last <= current;
      inductor_last <= inductor_gain * (current - current_last) - inductor_last;
      capacitor_last <= capacitor_last + capacitor_gain * (current + current_last);
    end

endmodule


// DRIVER
// One follower: coupling high-pass, gain and pole give the open-circuit voltage behind R + jwL.
module soarelle_driver #(
  parameter string SIDE = "p"
) (
  input  logic clk,
  input  logic rst,
  input  real  excitation,     // V, ideal source behind 50 ohm
  input  real  node,           // V, DRIVE or drive_n
  output real  open_circuit,
  output real  conductance,
  output real  history         // output current = conductance * (open_circuit - node) + history
);
  import soarelle_model_pkg::*;

  real gain, pole_hz, highpass_hz, rout, lout;
  real coupling_low, coupled, amplified, across;

  initial begin
    gain = soarelle_parameter($sformatf("driver_%s_gain", SIDE), POSITIVE);
    pole_hz = soarelle_parameter($sformatf("driver_%s_pole_hz", SIDE), POSITIVE);
    highpass_hz = soarelle_parameter($sformatf("driver_%s_highpass_hz", SIDE), POSITIVE);
    rout = soarelle_parameter($sformatf("driver_%s_rout_ohm", SIDE), POSITIVE);
    lout = soarelle_parameter($sformatf("driver_%s_lout_h", SIDE), NONNEGATIVE);
  end

  soarelle_lowpass coupling (.clk, .rst, .corner_hz(highpass_hz), .x(excitation), .y(coupling_low));
  assign coupled = excitation - coupling_low;
  assign amplified = gain * coupled;
  soarelle_lowpass follower (.clk, .rst, .corner_hz(pole_hz), .x(amplified), .y(open_circuit));

  assign across = open_circuit - node;
  soarelle_branch output_impedance (
    .clk, .rst, .connected(1'b1), .resistance(rout), .inductance(lout), .elastance(0.0),
    .voltage(across), .conductance, .history, .current()
  );

endmodule


// SENSOR
// C0 from DRIVE to A, with the motional branch, a resistor in its place, or nothing beside it.
module soarelle_sensor (
  input  logic clk,
  input  logic rst,
  input  int   kind,
  input  real  c0,
  input  real  rm,
  input  real  lm,
  input  real  cm,
  input  real  voltage,        // DRIVE to A
  output real  conductance,
  output real  history,
  output real  motional        // A, DRIVE to A
);
  import soarelle_model_pkg::*;

  real resonance, warp, motional_l, motional_elastance;
  real c0_conductance, c0_history, motional_conductance, motional_history;
  logic resonant;

  // The trapezoidal step puts an LC resonance low by (w h)^2 / 12, 0.8 kHz at 10 MHz and a fifth
  // of the 300 ohm bandwidth, so Lm and Cm are scaled alike to bring it back.
  assign resonant = kind == SENSOR_FULL;
  assign resonance = resonant ? 1.0 / $sqrt(lm * cm) : 0.0;
  assign warp = resonant ? (0.5 * resonance * STEP) / $tan(0.5 * resonance * STEP) : 1.0;
  assign motional_l = resonant ? warp * lm : 0.0;
  assign motional_elastance = resonant ? 1.0 / (warp * cm) : 0.0;

  soarelle_branch parallel (
    .clk, .rst, .connected(1'b1), .resistance(0.0), .inductance(0.0), .elastance(1.0 / c0),
    .voltage, .conductance(c0_conductance), .history(c0_history), .current()
  );

  soarelle_branch series (
    .clk, .rst, .connected(kind != SENSOR_OPEN), .resistance(rm), .inductance(motional_l),
    .elastance(motional_elastance), .voltage, .conductance(motional_conductance),
    .history(motional_history), .current(motional)
  );

  assign conductance = c0_conductance + motional_conductance;
  assign history = c0_history + motional_history;

endmodule


// ARRAY
// The driven path at the selected code, series R and C from drive_n to A, and the load that the
// bottom plates and the wiring put on drive_n beside it, series R and C to ground.
module soarelle_array (
  input  logic       clk,
  input  logic       rst,
  input  logic [5:0] code,
  input  real        voltage,  // drive_n to A
  input  real        drive_n,
  output real        conductance,
  output real        history,
  output real        bottom_conductance,
  output real        bottom_history
);
  import soarelle_model_pkg::*;

  real capacitance [64];
  real resistance [64];
  real bottom_capacitance [64];
  real bottom_resistance [64];
  real elastance, bottom_elastance;

  initial
    for (int k = 0; k < 64; k++) begin
      capacitance[k] = soarelle_parameter($sformatf("array_c_%0d", k), POSITIVE);
      resistance[k] = soarelle_parameter($sformatf("array_r_%0d", k), NONNEGATIVE);
      bottom_capacitance[k] = soarelle_parameter($sformatf("bottom_c_%0d", k), POSITIVE);
      bottom_resistance[k] = soarelle_parameter($sformatf("bottom_r_%0d", k), NONNEGATIVE);
    end

  assign elastance = 1.0 / capacitance[code];
  assign bottom_elastance = 1.0 / bottom_capacitance[code];

  soarelle_branch driven (
    .clk, .rst, .connected(1'b1), .resistance(resistance[code]), .inductance(0.0), .elastance,
    .voltage, .conductance, .history, .current()
  );

  soarelle_branch bottom (
    .clk, .rst, .connected(1'b1), .resistance(bottom_resistance[code]), .inductance(0.0),
    .elastance(bottom_elastance), .voltage(drive_n), .conductance(bottom_conductance),
    .history(bottom_history), .current()
  );

endmodule


// COUPLED CURRENT
// i = G * v + C * dv/dt from a node that this current does not load. The derivative is a backward
// difference, half a step late (1.2 deg at 13 MHz on terms of at most 2 % of the array current),
// because a trapezoidal one from a driven node never damps its alternating mode.
module soarelle_coupling (
  input  logic clk,
  input  logic rst,
  input  real  conductance,
  input  real  capacitance,
  input  real  voltage,
  output real  current
);
  import soarelle_model_pkg::*;

  real voltage_last;

  assign current = conductance * voltage + capacitance * (voltage - voltage_last) / STEP;

  always_ff @(posedge clk)
    if (rst) voltage_last <= 0.0;
    else voltage_last <= voltage;

endmodule


// DUMMY INPUT
// B picks up drive_n and the set bits' bottom plates through the core's wiring, and the conveyor
// hands on A's current less B's. B is a virtual ground, and drive_n's bottom load already carries
// this current.
module soarelle_dummy (
  input  logic       clk,
  input  logic       rst,
  input  logic [5:0] code,
  input  real        drive_n,
  output real        current   // A, into B
);
  import soarelle_model_pkg::*;

  real capacitance [64];
  real conductance [64];

  initial
    for (int k = 0; k < 64; k++) begin
      capacitance[k] = soarelle_parameter($sformatf("dummy_c_%0d", k), ANY);
      conductance[k] = soarelle_parameter($sformatf("dummy_g_%0d", k), ANY);
    end

  soarelle_coupling coupling (
    .clk, .rst, .conductance(conductance[code]), .capacitance(capacitance[code]), .voltage(drive_n),
    .current
  );

endmodule


// EXCITATION PATHS
// What each excitation pushes into the conveyor past DRIVE and drive_n, mostly through vq, which
// A and B follow with unequal loads.
module soarelle_excitation_paths (
  input  logic clk,
  input  logic rst,
  input  real  exc_p,
  input  real  exc_n,
  output real  current         // A, into the conveyor
);
  import soarelle_model_pkg::*;

  real capacitance_p, conductance_p, capacitance_n, conductance_n, current_p, current_n;

  initial begin
    capacitance_p = soarelle_parameter("excitation_p_c_f", ANY);
    conductance_p = soarelle_parameter("excitation_p_g_s", ANY);
    capacitance_n = soarelle_parameter("excitation_n_c_f", ANY);
    conductance_n = soarelle_parameter("excitation_n_g_s", ANY);
  end

  soarelle_coupling from_p (
    .clk, .rst, .conductance(conductance_p), .capacitance(capacitance_p), .voltage(exc_p),
    .current(current_p)
  );
  soarelle_coupling from_n (
    .clk, .rst, .conductance(conductance_n), .capacitance(capacitance_n), .voltage(exc_n),
    .current(current_n)
  );

  assign current = current_p + current_n;

endmodule


// SUMMING NODE
// DRIVE and drive_n reach nothing but A, their followers and drive_n's bottom load, so both are
// eliminated and A is solved alone.
module soarelle_summing_node (
  input  logic clk,
  input  logic rst,
  input  real  open_p,
  input  real  conductance_p,
  input  real  history_p,      // driver P into DRIVE
  input  real  conductance_sensor,
  input  real  history_sensor,
  input  real  open_n,
  input  real  conductance_n,
  input  real  history_n,      // driver N into drive_n
  input  real  conductance_array,
  input  real  history_array,
  input  real  conductance_bottom,
  input  real  history_bottom,   // drive_n to ground
  output real  drive,
  output real  drive_n,
  output real  a,
  output real  conveyor        // A, from A into the conveyor input
);
  import soarelle_model_pkg::*;

  real zin_r, zin_l, cin;
  real conductance_zin, history_zin, conductance_cin, history_cin;
  real source_drive, source_drive_n, through_p, through_n;

  initial begin
    zin_r = soarelle_parameter("conveyor_zin_r_ohm", POSITIVE);
    zin_l = soarelle_parameter("conveyor_zin_l_h", NONNEGATIVE);
    cin = soarelle_parameter("conveyor_cin_f", POSITIVE);
  end

  soarelle_branch input_impedance (
    .clk, .rst, .connected(1'b1), .resistance(zin_r), .inductance(zin_l), .elastance(0.0),
    .voltage(a), .conductance(conductance_zin), .history(history_zin), .current(conveyor)
  );

  soarelle_branch ground_capacitance (
    .clk, .rst, .connected(1'b1), .resistance(0.0), .inductance(0.0), .elastance(1.0 / cin),
    .voltage(a), .conductance(conductance_cin), .history(history_cin), .current()
  );

  // KCL at DRIVE and drive_n
  assign source_drive = conductance_p * open_p + history_p - history_sensor;
  assign source_drive_n = conductance_n * open_n + history_n - history_array - history_bottom;
  assign through_p = conductance_p + conductance_sensor;
  assign through_n = conductance_n + conductance_array + conductance_bottom;

  // KCL at A
  assign a = (history_sensor + history_array - history_zin - history_cin
              + conductance_sensor * source_drive / through_p
              + conductance_array * source_drive_n / through_n)
             / (conductance_p * conductance_sensor / through_p
                + (conductance_n + conductance_bottom) * conductance_array / through_n
                + conductance_zin + conductance_cin);

  assign drive = (source_drive + conductance_sensor * a) / through_p;
  assign drive_n = (source_drive_n + conductance_array * a) / through_n;

endmodule


// CONVEYOR
module soarelle_conveyor (
  input  logic clk,
  input  logic rst,
  input  real  a_current,
  output real  tia_current     // i(in_p) - i(in_n)
);
  import soarelle_model_pkg::*;

  real gain, pole_hz, scaled;

  initial begin
    gain = soarelle_parameter("conveyor_gain", NONZERO);
    pole_hz = soarelle_parameter("conveyor_pole_hz", POSITIVE);
  end

  assign scaled = gain * a_current;
  soarelle_lowpass pole (.clk, .rst, .corner_hz(pole_hz), .x(scaled), .y(tia_current));

endmodule


// TRANSIMPEDANCE AMPLIFIER
module soarelle_tia (
  input  logic clk,
  input  logic rst,
  input  real  current,
  output real  out             // v(OUT_P) - v(OUT_N)
);
  import soarelle_model_pkg::*;

  real transimpedance, pole1_hz, pole2_hz, scaled, first;

  initial begin
    transimpedance = soarelle_parameter("tia_rt_ohm", NONZERO);
    pole1_hz = soarelle_parameter("tia_pole1_hz", POSITIVE);
    pole2_hz = soarelle_parameter("tia_pole2_hz", POSITIVE);
  end

  assign scaled = transimpedance * current;
  soarelle_lowpass pole1 (.clk, .rst, .corner_hz(pole1_hz), .x(scaled), .y(first));
  soarelle_lowpass pole2 (.clk, .rst, .corner_hz(pole2_hz), .x(first), .y(out));

endmodule


// WAKE-UP
// The output amplitude follows 1 - exp(-(t - delay)/tau) from the first step with EN high.
module soarelle_wake (
  input  logic clk,
  input  logic rst,
  input  logic en,
  output real  envelope
);
  import soarelle_model_pkg::*;

  real delay, tau, since, since_last;
  logic enabled;

  initial begin
    delay = soarelle_parameter("wake_delay_s", NONNEGATIVE);
    tau = soarelle_parameter("wake_tau_s", POSITIVE);
  end

  assign since = !en ? 0.0 : enabled ? since_last + STEP : 0.0;
  assign envelope = en && since > delay ? 1.0 - $exp(-(since - delay) / tau) : 0.0;

  // EN already high at reset is taken as awake for long.
  always_ff @(posedge clk)
    if (rst) begin
      enabled <= en;
      since_last <= en ? LONG_AGO : 0.0;
    end else begin
      enabled <= en;
      since_last <= since;
    end

endmodule


// TOP
module soarelle_model (
  input  logic       clk,
  input  logic       rst,
  input  real        exc_p,    // V, AC part of the source behind 50 ohm
  input  real        exc_n,
  input  logic       en,
  input  logic [5:0] code,
  input  int         sensor_kind,
  input  real        c0,
  input  real        rm,       // or the resistor in its place
  input  real        lm,
  input  real        cm,
  output real        outp,
  output real        outn,
  output real        irm       // A, DRIVE to SENSE in the motional branch
);
  import soarelle_model_pkg::*;

  real vocm;
  real open_p, conductance_p, history_p, open_n, conductance_n, history_n;
  real conductance_sensor, history_sensor, conductance_array, history_array;
  real conductance_bottom, history_bottom;
  real drive, drive_n, a, across_sensor, across_array;
  real motional, a_current, b_current, path_current, conveyor_input, tia_current, out, envelope;

  initial vocm = soarelle_parameter("vocm_v", ANY);

  soarelle_driver #(.SIDE("p")) driver_p (
    .clk, .rst, .excitation(exc_p), .node(drive), .open_circuit(open_p),
    .conductance(conductance_p), .history(history_p)
  );

  soarelle_driver #(.SIDE("n")) driver_n (
    .clk, .rst, .excitation(exc_n), .node(drive_n), .open_circuit(open_n),
    .conductance(conductance_n), .history(history_n)
  );

  assign across_sensor = drive - a;
  soarelle_sensor sensor (
    .clk, .rst, .kind(sensor_kind), .c0, .rm, .lm, .cm, .voltage(across_sensor),
    .conductance(conductance_sensor), .history(history_sensor), .motional
  );

  assign across_array = drive_n - a;
  soarelle_array array (
    .clk, .rst, .code, .voltage(across_array), .drive_n, .conductance(conductance_array),
    .history(history_array), .bottom_conductance(conductance_bottom), .bottom_history(history_bottom)
  );

  soarelle_summing_node node (
    .clk, .rst, .open_p, .conductance_p, .history_p, .conductance_sensor, .history_sensor,
    .open_n, .conductance_n, .history_n, .conductance_array, .history_array, .conductance_bottom,
    .history_bottom, .drive, .drive_n, .a, .conveyor(a_current)
  );

  soarelle_dummy dummy (.clk, .rst, .code, .drive_n, .current(b_current));
  soarelle_excitation_paths paths (.clk, .rst, .exc_p, .exc_n, .current(path_current));

  // A's current less B's, with the excitation paths
  assign conveyor_input = a_current - b_current + path_current;
  soarelle_conveyor conveyor (.clk, .rst, .a_current(conveyor_input), .tia_current);
  soarelle_tia tia (.clk, .rst, .current(tia_current), .out);
  soarelle_wake wake (.clk, .rst, .en, .envelope);

  // OUTPUTS AT THE STEP
  always_ff @(posedge clk)
    if (rst) begin
      outp <= vocm;
      outn <= vocm;
      irm <= 0.0;
    end else begin
      outp <= vocm + 0.5 * envelope * out;
      outn <= vocm - 0.5 * envelope * out;
      irm <= motional;
    end

endmodule
