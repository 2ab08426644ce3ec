// Self-checking testbench of sar_ctrl against the reference search
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real Period = 31.25;
  localparam real Strobe = 20.0;
  localparam int RandomConversions = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        q = 1'b0;
  logic [56:0] lvl;
  logic        trk, rst, stm, sts, tref, cen, pda, dvalid;
  logic [7:2]  jm;
  logic [6:2]  js;
  logic [7:0]  dout;

  sar_ctrl dut (.*);

  always #(Period / 2) clk = !clk;

  int failures = 0;
  int conversions = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s", $realtime, what);
  endfunction

  // Fixed-seed generator, so that every simulator sees the same streams
  int unsigned seed = 32'h2545f491;

  function automatic int unsigned random_word();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // Plates of the array sections
  function automatic int main_width(int k);
    return k == 1 ? 1 : k - 1;
  endfunction

  function automatic int secondary_width(int k);
    return k == 1 ? 2 : k;
  endfunction

  function automatic int main_base(int k);
    int base = 0;
    for (int i = 1; i < k; i++)
      base += main_width(i) + 1;
    return base;
  endfunction

  function automatic int secondary_base(int k);
    int base = 29;
    for (int i = 1; i < k; i++)
      base += secondary_width(i) + 1;
    return base;
  endfunction

  // Units high on one section, read from the plates
  function automatic int section_high(int base, int width);
    int high = 0;
    for (int i = 0; i < width; i++)
      if (lvl[base + i])
        high += 1 << (width - 1 - i);
    if (lvl[base + width])
      high += 1;
    return high;
  endfunction

  // An unplaced section shows its parked plate group alone: one unit of M2, the second group of any other
  function automatic bit parked(int base, int width);
    for (int i = 0; i <= width; i++)
      if (lvl[base + i] !== ((width == 1) ? (i == 0) : (i == 1)))
        return 1'b0;
    return 1'b1;
  endfunction

  // Threshold that the array presents to the comparator, as high units over connected units
  function automatic void array_threshold(output int high, output int units);
    high = 0;
    units = 0;
    if (stm)
      for (int k = 1; k <= 7; k++)
        if (k == 1 || jm[k]) begin
          high += section_high(main_base(k), main_width(k));
          units += 1 << main_width(k);
        end
    if (sts)
      for (int k = 1; k <= 6; k++)
        if (k == 1 || js[k]) begin
          high += section_high(secondary_base(k), secondary_width(k));
          units += 1 << secondary_width(k);
        end
  endfunction

  // Reference search, transcribed from the Python model, one conversion ahead of the controller
  localparam int None = 0, Main = 1, Secondary = 2, Both = 3;

  bit          use_stream;
  real         vin;
  bit [15:0]   stream;
  int          expected_half[1:13];
  int          expected_high[1:13];
  int          expected_units[1:13];
  int          expected_code;
  int          expected_rechecks;

  function automatic int reference_decide(int index, int half, int high, int units);
    expected_half[index] = half;
    expected_high[index] = high;
    expected_units[index] = units;
    if (use_stream)
      return int'(stream[index]);
    return int'(vin * units > 256.0 * high);
  endfunction

  function automatic void reference();
    int node[1:8];
    int bits[1:7];
    int r;
    int main_high;
    expected_rechecks = 0;
    for (int i = 1; i <= 13; i++)
      expected_half[i] = None;

    node[1] = 128;
    main_high = 1;
    bits[1] = reference_decide(1, Main, main_high, 2);
    node[2] = node[1] + (2 * bits[1] - 1) * 64;
    main_high = node[2] >> 6;
    bits[2] = reference_decide(2, Main, main_high, 4);

    for (int j = 1; j <= 5; j++) begin
      node[j + 2] = node[j + 1] + (2 * bits[j + 1] - 1) * (64 >> j);
      if (bits[j + 1] != bits[j]) begin
        expected_rechecks++;
        r = reference_decide(2 * j + 1, Secondary, node[j] >> (7 - j), 2 ** (j + 1));
        if (r != bits[j]) begin
          bits[j] = r;
          bits[j + 1] = 1 - r;
          node[j + 1] = node[j] + (2 * r - 1) * (128 >> j);
          node[j + 2] = node[j] + (2 * r - 1) * (64 >> j);
        end
      end
      main_high = node[j + 2] >> (6 - j);
      bits[j + 2] = reference_decide(2 * j + 2, Main, main_high, 2 ** (j + 2));
    end

    node[8] = node[7] + 2 * bits[7] - 1;
    expected_code = node[8] - 1 + reference_decide(13, Both, node[8], 256);
  endfunction

  // Jobs: code centres, random decision streams, then power-down in each of the 16 cycles
  localparam int CentreJobs = 256;
  localparam int PowerJobs = 16 * 3;
  localparam int Jobs = CentreJobs + RandomConversions + PowerJobs;

  int  job = -1;
  int  job_code;
  int  job_rechecks;
  int  pd_cycle;
  int  pd_hold;

  function automatic void next_job();
    job++;
    pd_cycle = -1;
    use_stream = 1'b0;
    if (job < CentreJobs) begin
      vin = job + 0.5;
    end else if (job < CentreJobs + RandomConversions) begin
      use_stream = 1'b1;
      stream = 16'(random_word());
    end else begin
      vin = (random_word() % 256) + 0.5;
      if ((job - CentreJobs - RandomConversions) % 3 == 0)
        pd_cycle = (job - CentreJobs - RandomConversions) / 3;
    end
    reference();
    if (!use_stream && expected_code != int'(vin - 0.5))
      fail($sformatf("reference gives %0d for %.1f LSB", expected_code, vin));
    job_code = expected_code;
    job_rechecks = 0;
  endfunction

  // Expected sequence, kept by the bench from pd and the clock alone
  bit pd_first = 1'b0;
  bit pd_second = 1'b0;
  bit down;
  bit running = 1'b0;
  int cycle = 0;
  bit expect_valid;
  bit [15:0] pda_history = '0;
  int previous_high, previous_units;

  function automatic void check_idle(string where, bit reset_open, bit on_vref);
    if (trk !== !down || rst !== !reset_open || stm !== 1'b1 || sts !== 1'b0 || tref !== on_vref || cen !== 1'b0
        || lvl !== '0 || jm !== '0 || js !== '0)
      fail($sformatf("%s: trk %b rst %b stm %b sts %b tref %b cen %b lvl %h jm %b js %b",
                     where, trk, rst, stm, sts, tref, cen, lvl, jm, js));
  endfunction

  always @(posedge clk) begin
    int high, units, index;
    bit was_down, was_last;

    if (rst_n) begin
      was_down = pd_second;
      was_last = running && cycle == 15;
      pd_second = pd_first;
      pd_first = pd;
      down = pd_second;
      expect_valid = was_last;
      if (down || was_down) begin
        cycle = 0;
        running = !down;
      end else begin
        cycle = (cycle + 1) % 16;
        running = 1'b1;
      end

      // just after the edge
      #1;
      if (pda !== down)
        fail($sformatf("pda %b, expected %b", pda, down));
      if (dvalid !== expect_valid)
        fail($sformatf("dvalid %b, expected %b", dvalid, expect_valid));
      if (dvalid === 1'b1) begin
        conversions++;
        if (dout !== 8'(job_code))
          fail($sformatf("code %0d, expected %0d", dout, job_code));
        if (job_rechecks != expected_rechecks)
          fail($sformatf("%0d re-checks, expected %0d", job_rechecks, expected_rechecks));
        if (pda_history !== '0)
          fail("dvalid for a conversion that overlapped pda");
      end
      if (down) begin
        check_idle("power-down", 1'b0, 1'b1);
        job_rechecks = 0;
      end else if (cycle == 0) begin
        if (job + 1 >= Jobs)
          $finish;
        next_job();
      end
      if (!down && cycle <= 2 && rst !== 1'b1)
        fail($sformatf("rst low early in cycle %0d", cycle));

      // power-down request in the middle of the planned cycle
      #6;
      if (pd_hold > 0) begin
        pd_hold--;
        if (pd_hold == 0)
          pd = 1'b0;
      end else if (!down && cycle == pd_cycle) begin
        pd = 1'b1;
        pd_hold = 6;
        pd_cycle = -1;
      end

      // comparator strobe
      #(Strobe - 7.0);
      pda_history = {pda_history[14:0], pda};
      array_threshold(high, units);
      q = 1'(random_word());
      if (down) begin
        check_idle("power-down", 1'b0, 1'b1);
      end else if (cycle <= 2) begin
        check_idle($sformatf("track cycle %0d", cycle), cycle == 2, cycle == 0);
      end else begin
        index = cycle - 2;
        if (trk !== 1'b0 || rst !== 1'b0 || tref !== 1'b0 || cen !== (expected_half[index] != None))
          fail($sformatf("D%0d: trk %b rst %b tref %b cen %b", index, trk, rst, tref, cen));
        for (int k = 2; k <= 7; k++)
          if (cycle < 2 * k && !parked(main_base(k), main_width(k)))
            fail($sformatf("D%0d: M%0d not parked", index, k));
        for (int k = 1; k <= 6; k++)
          if (cycle < 2 * k + 3 && !parked(secondary_base(k), secondary_width(k)))
            fail($sformatf("D%0d: S%0d not parked", index, k));
        for (int k = 2; k <= 7; k++)
          if (jm[k] !== (cycle >= 2 * k))
            fail($sformatf("D%0d: jm%0d %b", index, k, jm[k]));
        for (int k = 2; k <= 6; k++)
          if (js[k] !== (cycle >= 2 * k + 3))
            fail($sformatf("D%0d: js%0d %b", index, k, js[k]));
        if (index == 13 && (stm !== 1'b1 || sts !== 1'b1))
          fail($sformatf("D13: stm %b sts %b", stm, sts));
        if (sts === 1'b1 && stm === 1'b0)
          job_rechecks++;

        if (expected_half[index] == None) begin
          if (stm !== 1'b1 || sts !== 1'b0 || high != previous_high || units != previous_units)
            fail($sformatf("D%0d: main did not hold (%0d/%0d)", index, high, units));
        end else if ({sts, stm} !== 2'(expected_half[index]) || high != expected_high[index]
                     || units != expected_units[index])
          fail($sformatf("D%0d: array %b%b at %0d/%0d, expected %0d at %0d/%0d", index, sts, stm,
                         high, units, expected_half[index], expected_high[index],
                         expected_units[index]));

        if (use_stream)
          q = stream[index];
        else
          q = vin * units > 256.0 * high;
        previous_high = high;
        previous_units = units;
      end
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    next_job();
    #(Period * 2.3);
    rst_n = 1'b1;
    #(Period * 20.0 * Jobs);
    fail("bench did not finish");
    $finish;
  end

  final begin
    if (conversions == 0)
      $fatal(1, "no conversion was checked");
    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
  end

endmodule
