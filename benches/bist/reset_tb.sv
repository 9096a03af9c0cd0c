`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD_NS    = 5.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  IDLE_CYCLES  = 8;
  localparam int  OUTPUT_BITS  = 36;

  logic        clk = 1'b0;
  logic        reset = 1'bx;
  logic        start = 1'bx;
  logic [15:0] read_data0 = 'x;
  logic [15:0] read_data1 = 'x;

  logic        done, passed, failed, write_enable;
  logic [3:0]  failing_address, write_address, read_address0, read_address1;
  logic [15:0] write_data;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;   // bits seen X or Z at any sample

  always #(PERIOD_NS / 2) clk = !clk;

  march_c controller (
    .clk(clk), .reset(reset), .start(start),
    .done(done), .passed(passed), .failed(failed), .failing_address(failing_address),
    .write_enable(write_enable), .write_address(write_address), .write_data(write_data),
    .read_address0(read_address0), .read_address1(read_address1),
    .read_data0(read_data0), .read_data1(read_data1)
  );

  assign outputs = {done, passed, failed, failing_address, write_enable, write_address, write_data,
                    read_address0, read_address1};

  task automatic sample(input string when);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown[bit_index] = 1'b1;
    if ($isunknown(outputs))
      $display("reset_tb: %s, outputs %b", when, outputs);
  endtask

  initial begin
    // Two edges with every input unknown, then reset with start and RD still unknown.
    repeat (2) @(negedge clk);
    reset = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    sample("at the end of reset");

    // Release without start. RD stays unknown, as a macro with unknown contents gives.
    reset = 1'b0;
    start = 1'b0;
    for (int cycle = 1; cycle <= IDLE_CYCLES; cycle++) begin
      @(negedge clk);
      sample($sformatf("%0d cycles after reset", cycle));
    end

    $display("reset_tb result: %0d", $countones(unknown));
    $finish;
  end

endmodule
