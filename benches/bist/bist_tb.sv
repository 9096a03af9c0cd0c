`timescale 1ns/1ps

module bist_tb;

  localparam real PERIOD_NS    = 5.0;
  localparam int  TIME_OUT     = 200;   // cycles after start, against 97 for the march
  localparam int  RESET_CYCLES = 3;

  logic        clk = 1'b0;
  logic        reset = 1'b1;
  logic        start = 1'b0;
  logic        done, passed, failed;
  logic [3:0]  failing_address;
  logic        we;
  logic [3:0]  wa, ra0, ra1;
  logic [15:0] wd, rd0, rd1;

  int stuck_address = -1;
  int stuck_bit = 0;
  int stuck_value = 0;
  int failures = 0;
  int cycles = 0;

  always #(PERIOD_NS / 2) clk = !clk;

  march_c controller (
    .clk(clk), .reset(reset), .start(start),
    .done(done), .passed(passed), .failed(failed), .failing_address(failing_address),
    .write_enable(we), .write_address(wa), .write_data(wd),
    .read_address0(ra0), .read_address1(ra1), .read_data0(rd0), .read_data1(rd1)
  );

  regfile dut (
    .clk(clk), .we(we), .wa(wa), .wd(wd), .ra0(ra0), .ra1(ra1), .rd0(rd0), .rd1(rd1)
  );

  // STUCK-AT CELL
  // The cell is put back after every change of its word, well before the next edge samples it.
  always @(dut.word[stuck_address]) begin
    if (stuck_address >= 0 && dut.word[stuck_address][stuck_bit] !== stuck_value[0])
      dut.word[stuck_address][stuck_bit] = stuck_value[0];
  end

  // REQUEST SEQUENCE
  // Each request seen at a macro edge is held against march C as the bench itself lists it.
  localparam int REQUESTS = 6 * 16;

  int requests_seen = 0;
  int sequence_errors = 0;
  bit checking_sequence = 1'b0;

  always @(posedge clk) begin
    if (checking_sequence && requests_seen < REQUESTS) begin
      int          element, step;
      logic        want_write;
      logic [3:0]  want_address;
      logic [15:0] want_data;
      element      = requests_seen / 16;
      step         = requests_seen % 16;
      want_write   = element != 5;
      want_address = (element == 3 || element == 4) ? 4'(15 - step) : 4'(step);
      want_data    = (element == 1 || element == 3) ? 16'hffff : 16'h0000;
      if (we !== want_write || wa !== want_address || ra0 !== want_address || ra1 !== want_address
          || (want_write && wd !== want_data)) begin
        if (sequence_errors < 5)
          $display("bist_tb: request %0d is we %b wa %0d ra0 %0d ra1 %0d wd %h, march C wants we %b address %0d wd %h",
                   requests_seen, we, wa, ra0, ra1, wd, want_write, want_address, want_data);
        sequence_errors++;
      end
      requests_seen++;
    end
  end

  // RUN
  initial begin
    if ($value$plusargs("stuck_address=%d", stuck_address)) begin
      if (!$value$plusargs("stuck_bit=%d", stuck_bit) || !$value$plusargs("stuck_value=%d", stuck_value)) begin
        $fatal(1, "bist_tb: a stuck cell needs +stuck_bit and +stuck_value");
      end
      $display("bist_tb: bit %0d of word %0d stuck at %0d", stuck_bit, stuck_address, stuck_value);
    end else
      $display("bist_tb: good memory");

    repeat (RESET_CYCLES) @(negedge clk);
    reset = 1'b0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    checking_sequence = 1'b1;   // the first request reaches the macro one edge after start is taken

    while (done !== 1'b1 && cycles < TIME_OUT) begin
      @(negedge clk);
      cycles++;
    end

    // VERDICT
    if (done !== 1'b1) begin
      $display("bist_tb: no done within %0d cycles", TIME_OUT);
      failures++;
    end else if (stuck_address < 0) begin
      if (passed !== 1'b1 || failed !== 1'b0 || failing_address !== 4'd0) begin
        $display("bist_tb: good memory reported passed %b failed %b address %0d", passed, failed, failing_address);
        failures++;
      end
    end else begin
      if (passed !== 1'b0 || failed !== 1'b1 || failing_address !== 4'(stuck_address)) begin
        $display("bist_tb: stuck cell at word %0d reported passed %b failed %b address %0d",
                 stuck_address, passed, failed, failing_address);
        failures++;
      end
    end
    if (requests_seen != REQUESTS) begin
      $display("bist_tb: done came after %0d of the %0d requests of the march", requests_seen, REQUESTS);
      failures++;
    end
    if (sequence_errors != 0) begin
      $display("bist_tb: %0d requests differ from march C", sequence_errors);
      failures++;
    end

    // The controller must stay done and hold its result one more cycle.
    @(negedge clk);
    if (done !== 1'b1) begin
      $display("bist_tb: done fell without a new start");
      failures++;
    end

    $display("bist_tb: done %b passed %b failed %b failing address %0d after %0d cycles",
             done, passed, failed, failing_address, cycles);
    $display("bist_tb result: %0d", failures);
    $finish;
  end

endmodule
