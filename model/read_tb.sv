// Drives the model with a vector file and reports its access time and read errors.
`timescale 1ns / 1ps

module read_tb #(
  parameter real supply_v = 1.20,
  parameter real clock_to_wordline_ns = 0.90,
  parameter real read_current_ua = 20.0,
  parameter real bitline_capacitance_ff = 20.0,
  parameter real sense_trip_v = 0.70,
  parameter real replica_capacitance_ff = 30.0,
  parameter real replica_current_ua = 50.0,
  parameter real replica_trip_v = 0.70,
  parameter real replica_trip_to_done_ns = 0.30,
  parameter real strobe_width_ns = 0.30,
  parameter real strobe_to_output_ns = 0.30
);

  localparam real first_edge_ns = 3.0;
  localparam real period_ns = 5.0;
  localparam real settle_ns = 4.9;

  logic clk = 0, we = 0;
  logic [3:0] wa = 0, ra0 = 0, ra1 = 0;
  logic [15:0] wd = 0;
  logic [15:0] rd0, rd1;

  regfile #(
    .supply_v(supply_v), .clock_to_wordline_ns(clock_to_wordline_ns), .read_current_ua(read_current_ua),
    .bitline_capacitance_ff(bitline_capacitance_ff), .sense_trip_v(sense_trip_v),
    .replica_capacitance_ff(replica_capacitance_ff), .replica_current_ua(replica_current_ua),
    .replica_trip_v(replica_trip_v), .replica_trip_to_done_ns(replica_trip_to_done_ns),
    .strobe_width_ns(strobe_width_ns),
    .strobe_to_output_ns(strobe_to_output_ns)
  ) dut (.*);

  // RD CHANGES
  real edge_time = 0.0;
  real last_change [0:31];
  logic [15:0] previous0 = 'x, previous1 = 'x;
  always @(rd0, rd1) begin
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (rd0[bit_index] !== previous0[bit_index]) last_change[bit_index] = $realtime;
      if (rd1[bit_index] !== previous1[bit_index]) last_change[16 + bit_index] = $realtime;
    end
    previous0 = rd0;
    previous1 = rd1;
  end

  // VECTORS
  int file, count, errors = 0, same_address_errors = 0, timed = 0, unchanged = 0;
  logic [15:0] start_word, cycle_wd, expected0, expected1;
  logic [3:0] cycle_wa, cycle_ra0, cycle_ra1;
  logic cycle_we, checked, is_timed;
  real access = 0.0, changed;
  string path;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "read_tb: no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "read_tb: cannot open %s", path);
    if ($fscanf(file, "%d\n", count) != 1 || count < 1) $fatal(1, "read_tb: %s has no cycle count", path);
    for (int row = 0; row < 16; row++) begin
      if ($fscanf(file, "%h\n", start_word) != 1) $fatal(1, "read_tb: %s has no start word %0d", path, row);
      dut.word[row] = start_word;
    end

    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, "%h %h %h %h %h %h %h %h %h\n", cycle_we, cycle_wa, cycle_wd, cycle_ra0, cycle_ra1,
                  checked, is_timed, expected0, expected1) != 9)
        $fatal(1, "read_tb: %s has no cycle %0d", path, index);

      // inputs change half a cycle before the edge
      #(first_edge_ns + index * period_ns - period_ns / 2 - $realtime);
      we = cycle_we; wa = cycle_wa; wd = cycle_wd; ra0 = cycle_ra0; ra1 = cycle_ra1;
      #(period_ns / 2);
      clk = 1;
      edge_time = $realtime;
      #(period_ns / 2);
      clk = 0;
      #(settle_ns - period_ns / 2);

      if (checked && (rd0 !== expected0 || rd1 !== expected1)) begin
        errors += $countones(rd0 ^ expected0) + $countones(rd1 ^ expected1);
        if (cycle_we && (cycle_wa == cycle_ra0 || cycle_wa == cycle_ra1)) same_address_errors++;
      end
      if (is_timed) begin
        timed++;
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
          changed = last_change[bit_index] - edge_time;
          if (changed < 0) unchanged++;
          else if (changed > access) access = changed;
        end
      end
    end

    $display("errors = %0d", errors);
    $display("same_address_errors = %0d", same_address_errors);
    // A timed bit that never changed is a wrong read, so no access time stands.
    if (timed > 0 && unchanged == 0) $display("access_ns = %.4f", access);
    $display("margin_ns = %.4f", dut.margin_ns());
    $finish;
  end

endmodule
