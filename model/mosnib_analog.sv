// Real-number model of the mosnib sampling network, capacitor array and comparator.

`timescale 1ns / 1ps

module mosnib_analog (
  input  real        vin,        // differential input, V
  input  logic       track_h,
  input  logic       track_l,
  input  logic       top_on,
  input  logic       latch_clk,
  input  logic [9:0] up,
  input  logic [9:0] dn,
  input  logic       up_dummy,
  input  logic       dn_dummy,
  output logic       comp
);

  // Simplifications and estimates:
  // - A group's capacitance is the mean of its P-side and N-side units. Capacitor
  //   errors then move the binary weights but never unbalance the two sides.
  // - Comparator noise is one Gaussian draw per decision, with nothing carried over
  //   from one strobe to the next.
  // - sigma_latch is a hand estimate of the latch's own noise divided by the
  //   preamp gain of the corner, not a simulation. sigma_preamp comes from the
  //   preamp's .noise run.
  // - kT/C is taken once per sample on the top plates, whose node holds the array
  //   and its parasitic, so its variance is 2kT alpha / ctot differentially.

  localparam int GROUPS = 11;            // C0 to C9, then the dummy
  localparam int DUMMY = 10;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;

  // PARAMETERS
  real alpha;                            // Ctot / (Ctot + Cpar)
  real vref;                             // vrefp - vrefn
  real gain_narrow;
  real offset_narrow;
  real c2_narrow;                        // 1/V
  real c3_narrow;                        // 1/V^2
  real gain_wide;
  real offset_wide;
  real c2_wide;
  real c3_wide;
  real sigma_preamp;
  real sigma_latch;
  real temp_c;
  real unit_cap;
  real cap_sigma;                        // relative, per unit capacitor
  real noise;                            // 0 turns kT/C and comparator noise off
  int  seed;

  real sigma_ktc;                        // differential, at the top plates
  real sigma_cmp;                        // comparator, input-referred

  initial begin
    alpha = mosnib_plusargs::real_arg("alpha");
    vref = mosnib_plusargs::real_arg("vref");
    gain_narrow = mosnib_plusargs::real_arg("gain_narrow");
    offset_narrow = mosnib_plusargs::real_arg("offset_narrow");
    c2_narrow = mosnib_plusargs::real_arg("c2_narrow");
    c3_narrow = mosnib_plusargs::real_arg("c3_narrow");
    gain_wide = mosnib_plusargs::real_arg("gain_wide");
    offset_wide = mosnib_plusargs::real_arg("offset_wide");
    c2_wide = mosnib_plusargs::real_arg("c2_wide");
    c3_wide = mosnib_plusargs::real_arg("c3_wide");
    sigma_preamp = mosnib_plusargs::real_arg("sigma_preamp");
    sigma_latch = mosnib_plusargs::real_arg("sigma_latch");
    temp_c = mosnib_plusargs::real_arg("temp_c");
    unit_cap = mosnib_plusargs::real_arg("unit_cap");
    cap_sigma = mosnib_plusargs::real_arg("cap_sigma");
    noise = mosnib_plusargs::real_arg("noise");
    seed = mosnib_plusargs::int_arg("seed");
    seed_streams();
    build_array();
    sigma_ktc = $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) * alpha / ctot);  // both sides
    sigma_cmp = $sqrt(sigma_preamp ** 2 + sigma_latch ** 2);
  end

  // RANDOM STREAMS
  // xorshift64* with Box-Muller, one stream per source, so that a seed gives the
  // same numbers on every run and simulator, whatever $random does.
  localparam logic [1:0] KTC = 2'd0;
  localparam logic [1:0] COMPARATOR = 2'd1;
  localparam logic [1:0] CAPACITOR = 2'd2;

  logic [63:0] state [3];

  function automatic logic [63:0] scramble(logic [63:0] value);
    logic [63:0] z = value;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(logic [1:0] stream);
    logic [63:0] x = state[stream];
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    state[stream] = x;
    x = x * 64'h2545_F491_4F6C_DD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;  // 2^53, never 0 or 1
  endfunction

  function automatic real gaussian(logic [1:0] stream);
    real radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(2.0 * PI * uniform(stream));
  endfunction

  function automatic void seed_streams();
    for (int stream = 0; stream < 3; stream++) begin
      state[stream] = scramble(64'(seed) * 64'h9E37_79B9_7F4A_7C15 + 64'(stream + 1));
      if (state[stream] == 64'd0) state[stream] = 64'd1;
    end
  endfunction

  // CAPACITOR ARRAY
  real cap [GROUPS];
  real ctot;

  function automatic int units(int group);
    return (group == DUMMY) ? 1 : (1 << group);
  endfunction

  function automatic void build_array();
    ctot = 0.0;
    for (int group = 0; group < GROUPS; group++) begin
      real sum_p = 0.0;
      real sum_n = 0.0;
      for (int index = 0; index < units(group); index++) begin
        sum_p += unit_cap * (1.0 + cap_sigma * gaussian(CAPACITOR));
        sum_n += unit_cap * (1.0 + cap_sigma * gaussian(CAPACITOR));
      end
      cap[group] = 0.5 * (sum_p + sum_n);
      ctot += cap[group];
    end
  endfunction

  // BOTTOM PLATES
  logic [10:0] up_all, dn_all, leg_on;

  assign up_all = {up_dummy, up};
  assign dn_all = {dn_dummy, dn};
  assign leg_on = {track_l, track_h, {9{track_l}}};

  function automatic real sampler(real v, logic narrow);
    if (narrow)
      return offset_narrow + gain_narrow * v + c2_narrow * v * v + c3_narrow * v * v * v;
    return offset_wide + gain_wide * v + c2_wide * v * v + c3_wide * v * v * v;
  endfunction

  real held [GROUPS];                    // differential bottom plate when top_on fell
  real n_ktc;

  // A group that is neither driven nor on its leg floats and keeps its charge.
  function automatic real plate(logic [3:0] group, real held_level);
    if (up_all[group]) return vref;
    if (dn_all[group]) return -vref;
    if (leg_on[group]) return sampler(vin, track_l);
    return held_level;
  endfunction

  // SAMPLING INSTANT
  always @(negedge top_on) begin
    for (int group = 0; group < GROUPS; group++)
      held[group] = leg_on[group] ? sampler(vin, track_l) : plate(4'(group), 0.0);
    n_ktc = (noise != 0.0) ? sigma_ktc * gaussian(KTC) : 0.0;
  end

  // TOP PLATES
  function automatic real top_plate();
    real sum = 0.0;
    if (top_on) return 0.0;
    for (int group = 0; group < GROUPS; group++)
      sum += cap[group] * (plate(4'(group), held[group]) - held[group]);
    return alpha * sum / ctot + n_ktc;
  endfunction

  // Top plates of the held sample with the drivers at a given code and the dummy
  // low, as in the cycle after the last decision.
  function automatic real top_plate_at(logic [9:0] code);
    logic [10:0] high = {1'b0, code};
    real sum = 0.0;
    for (int group = 0; group < GROUPS; group++)
      sum += cap[group] * ((high[group] ? vref : -vref) - held[group]);
    return alpha * sum / ctot + n_ktc;
  endfunction

  // COMPARATOR
  // The + input is the N top plate, so a 1 means the input is above the DAC. Its
  // inputs are set before the strobe that the comparator takes, in one process,
  // so that it never reads the previous decision's.
  real  cmp_vdiff = 0.0;
  real  cmp_noise = 0.0;
  logic cmp_strobe = 1'b0;

  always @(posedge latch_clk) begin
    cmp_vdiff = -top_plate();
    cmp_noise = (noise != 0.0) ? sigma_cmp * gaussian(COMPARATOR) : 0.0;
    cmp_strobe = 1'b1;
  end

  always @(negedge latch_clk) cmp_strobe = 1'b0;

  mosnib_comparator comparator (.vdiff(cmp_vdiff), .vnoise(cmp_noise), .strobe(cmp_strobe), .comp);

endmodule
