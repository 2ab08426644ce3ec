// Conversion controller of gist-sar. Each conversion tracks for three cycles and then makes decisions D1 to D13, in
// which the main array tests node after node, the secondary re-checks a main decision whenever the next one toggles,
// and D13 tests the last node on both arrays joined. The comparator output q is sampled in a single flip-flop, which
// picks one of two next states registered a cycle earlier for q = 0 and q = 1. A two-flop synchroniser on pd drives
// pda and drops any conversion that power-down cuts short. Until a section joins, its quarter group is parked high,
// which keeps its floating top within the rails' reach of vcm.

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        q,
    output logic [56:0] lvl,
    output logic        trk,
    output logic        rst,
    output logic [7:2]  jm,
    output logic [6:2]  js,
    output logic        stm,
    output logic        sts,
    output logic        tref,
    output logic        cen,
    output logic        pda,
    output logic [7:0]  dout,
    output logic        dvalid
);

  typedef struct packed {
    logic [7:1]  bits;
    logic [7:0]  main_high;
    logic [7:0]  secondary_high;
    logic [56:0] levels;
    logic        stm;
    logic        sts;
    logic        cen;
    logic [7:0]  code;
  } search_t;

  // Array sections: groups of 2^(w-1), ..., 2, 1, 1 units from plate base
  function automatic int main_width(int k);
    return k == 1 ? 1 : k - 1;
  endfunction

  function automatic int main_base(int k);
    case (k)
      1: return 0;
      2: return 2;
      3: return 4;
      4: return 7;
      5: return 11;
      6: return 16;
      default: return 22;
    endcase
  endfunction

  function automatic int secondary_width(int k);
    return k == 1 ? 2 : k;
  endfunction

  function automatic int secondary_base(int k);
    case (k)
      1: return 29;
      2: return 32;
      3: return 35;
      4: return 39;
      5: return 44;
      default: return 50;
    endcase
  endfunction

  function automatic logic [7:0] code_of(logic [7:1] bits, logic last);
    logic [7:0] code;
    code[0] = last;
    for (int i = 1; i <= 7; i++)
      code[8 - i] = bits[i];
    return code;
  endfunction

  function automatic search_t idle(logic [7:0] code);
    search_t s;
    s = '0;
    s.stm = 1'b1;
    s.code = code;
    return s;
  endfunction

  function automatic logic [56:0] place(logic [56:0] levels, int base, int width, logic [7:0] high);
    logic full;
    full = (high == 8'(1 << width));
    for (int i = 0; i < 7; i++)
      if (i < width)
        levels[base + i] = full | high[width - 1 - i];
    levels[base + width] = full;
    return levels;
  endfunction

  // Every section but M1 parks one plate group high from the end of tracking until it is placed: the quarter
  // group (the second largest), or one of the two units of M2. Its top then stays within 0.8 V under vcm for
  // any input, inside the oxide limit at the highest supply, and well under the off switches' gates.
  function automatic logic [56:0] park(logic [56:0] levels);
    levels[main_base(2)] = 1'b1;
    for (int k = 3; k <= 7; k++)
      levels[main_base(k) + 1] = 1'b1;
    for (int k = 1; k <= 6; k++)
      levels[secondary_base(k) + 1] = 1'b1;
    return levels;
  endfunction

  // Node k on the main, in units of its 2^k joined units: b1 .. b(k-1) followed by a 1
  function automatic logic [7:0] node_units(logic [7:1] bits, int k);
    logic [7:0] units;
    units = 8'd1;
    for (int i = 1; i < 8; i++)
      if (i < k)
        units = units | 8'(bits[i] << (k - i));
    return units;
  endfunction

  // One step of the search, taken with the decision of this cycle
  function automatic search_t step(search_t s, logic [3:0] cycle, logic decision);
    search_t n;
    int j;
    logic [7:0] target;
    logic [7:0] remaining;
    logic [7:0] share;
    logic [7:1] bits;
    n = s;
    bits = s.bits;
    n.stm = 1'b1;
    n.sts = 1'b0;
    n.cen = 1'b1;

    if (cycle == 4'd2) begin
      n.levels = place(park(n.levels), main_base(1), main_width(1), 8'd1);
      n.main_high = 8'd1;

    end else if (cycle == 4'd3) begin
      bits[1] = decision;
      target = node_units(bits, 2);
      n.levels = place(n.levels, main_base(2), main_width(2), target - s.main_high);
      n.main_high = target;

    end else if (cycle >= 4'd4 && cycle <= 4'd12 && !cycle[0]) begin
      // S_j joins at N_j, and top moves over for a re-check when m_(j+1) toggled
      j = int'(cycle) / 2 - 1;
      bits[j + 1] = decision;
      target = node_units(bits, j) << 1;
      n.levels = place(n.levels, secondary_base(j), secondary_width(j), target - s.secondary_high);
      n.secondary_high = target;
      // The latch only fires in a secondary cycle that re-checks
      n.cen = bits[j + 1] != bits[j];
      if (bits[j + 1] != bits[j]) begin
        n.stm = 1'b0;
        n.sts = 1'b1;
      end

    end else if (cycle >= 4'd5 && cycle <= 4'd13) begin
      // A disagreeing re-check replaces m_j and mirrors the next node across N_j
      j = (int'(cycle) - 3) / 2;
      if (s.sts && decision != bits[j]) begin
        bits[j] = decision;
        bits[j + 1] = !decision;
      end
      target = node_units(bits, j + 2);
      n.levels = place(n.levels, main_base(j + 2), main_width(j + 2), target - s.main_high);
      n.main_high = target;

    end else if (cycle == 4'd14) begin
      // Last step: the secondary is re-driven to the main's count plus or minus one, largest section first
      bits[7] = decision;
      remaining = decision ? s.main_high + 8'd1 : s.main_high - 8'd1;
      for (int k = 6; k >= 1; k--) begin
        share = (remaining > 8'(1 << secondary_width(k))) ? 8'(1 << secondary_width(k)) : remaining;
        n.levels = place(n.levels, secondary_base(k), secondary_width(k), share);
        remaining = remaining - share;
      end
      n.sts = 1'b1;

    end else if (cycle == 4'd15) begin
      n = idle(code_of(bits, decision));

    end else begin
      n = idle(s.code);
    end
    n.bits = bits;
    return n;
  endfunction

  // Power-down synchroniser
  logic pd_meta;
  logic pd_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_meta <= 1'b0;
      pd_sync <= 1'b0;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end

  assign pda = pd_sync;

  // Cycle count and the outputs that do not depend on q
  logic [3:0] phase;
  logic [3:0] phase_next;
  logic       track;
  logic       sampled;

  assign phase_next = (pd_meta || pd_sync) ? 4'd0 : phase + 4'd1;

  // tref puts the top resets on vref for the first tracking cycle, and in power-down, and on vcm otherwise.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= 4'd0;
      trk <= 1'b1;
      tref <= 1'b1;
      track <= 1'b1;
      jm <= '0;
      js <= '0;
      dvalid <= 1'b0;
    end else begin
      phase <= phase_next;
      trk <= !pd_meta && phase_next <= 4'd2;
      tref <= phase_next == 4'd0;
      track <= pd_meta || phase_next <= 4'd2;
      for (int k = 2; k <= 7; k++)
        jm[k] <= !pd_meta && phase_next >= 4'(2 * k);
      for (int k = 2; k <= 6; k++)
        js[k] <= !pd_meta && phase_next >= 4'(2 * k + 3);
      dvalid <= phase == 4'd15 && !pd_sync;
    end

  // The resets open on the falling edge that ends cycle 2, which is the sampling instant.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      sampled <= 1'b0;
    else
      sampled <= phase == 4'd2 && !pd_sync;

  // pda gates the falling-edge flop so that rst is high from the first edge of power-down
  assign rst = track && !(sampled && !pd_sync);

  // Decision flop and the two candidate states
  logic    q_reg;
  search_t candidate0;
  search_t candidate1;
  search_t current;
  search_t next0;
  search_t next1;

  assign current = q_reg ? candidate1 : candidate0;

  always_comb begin
    if (pd_meta || pd_sync) begin
      next0 = idle(current.code);
      next1 = next0;
      if (phase == 4'd15 && !pd_sync) begin
        next0 = idle(code_of(current.bits, 1'b0));
        next1 = idle(code_of(current.bits, 1'b1));
      end
    end else begin
      next0 = step(current, phase, 1'b0);
      next1 = step(current, phase, 1'b1);
    end
  end

  // The decision flop has no reset: in reset both candidates are the idle state, so current does not depend on
  // it, and a flop without reset is the faster launch into the 2.5 ns output budget.
  always_ff @(posedge clk)
    q_reg <= q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      candidate0 <= idle(8'd0);
      candidate1 <= idle(8'd0);
    end else begin
      candidate0 <= next0;
      candidate1 <= next1;
    end

  assign lvl = current.levels;
  assign stm = current.stm;
  assign sts = current.sts;
  assign cen = current.cen;
  assign dout = current.code;

endmodule
