// Real-number model of the jinrow-regfile macro, one write and two reads in every cycle.
`timescale 1ns / 1ps

module regfile #(
  // defaults are the model bench's block runs at tt on the extracted column
  parameter real supply_v = 1.20,
  parameter real clock_to_wordline_ns = 0.844,    // CLK 50 % to the far cell's RWL 50 %
  parameter real read_current_ua = 45.2,          // one read stack, averaged from VDD down to the trip
  parameter real bitline_capacitance_ff = 19.9,   // extracted RBL with its stacks, precharge and sense gate
  parameter real sense_trip_v = 0.706,            // skewed inverter of rbl_sense
  parameter real replica_capacitance_ff = 31.2,   // replica bitline, 1.55 bitlines' load with its inverter gate
  parameter real replica_current_ua = 45.2,       // replica stack, averaged from VDD down to its trip
  parameter real replica_trip_v = 0.706,          // skewed inverter of the replica
  parameter real replica_trip_to_done_ns = 0.254, // replica bitline at its trip to DONE 50 %
  parameter real strobe_width_ns = 0.315,         // SAE high, the latch's open window
  parameter real strobe_to_output_ns = 0.250,     // DONE 50 % to RD 50 % at the flip-flop load
  parameter real write_done_ns = 3.75             // the written word is in the cells, WDEN low
) (
  input  logic        clk,
  input  logic        we,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic [3:0]  ra0,
  input  logic [3:0]  ra1,
  output logic [15:0] rd0,
  output logic [15:0] rd1
);

  logic [15:0] word [0:15];

  // READ TIMING
  // The stack current ramps with RWL about its 50 % point, so the bitline falls from there at a
  // constant current. fF times V over uA is ns.
  localparam real bitline_fall_ns = bitline_capacitance_ff * (supply_v - sense_trip_v) / read_current_ua;
  localparam real trip_ns = clock_to_wordline_ns + bitline_fall_ns;

  // The replica's bitline falls in the same way from its own RWL, taken to rise with the far
  // cell's, and its inverter then raises DONE, which opens the strobe.
  localparam real replica_fall_ns = replica_capacitance_ff * (supply_v - replica_trip_v) / replica_current_ua;
  localparam real replica_delay_ns = replica_fall_ns + replica_trip_to_done_ns;
  localparam real strobe_ns = clock_to_wordline_ns + replica_delay_ns;
  localparam real close_ns = strobe_ns + strobe_width_ns;
  localparam bit tripped_in_time = trip_ns <= close_ns;
  localparam real late_trip_ns = trip_ns > strobe_ns ? trip_ns - strobe_ns : 0.0;

  // PORTS
  // A stored 1 discharges RBL0 and a stored 0 discharges RBL1. A bitline that has not tripped
  // when the latch closes reads as precharged, 0 on port 0 and 1 on port 1.
  task automatic settle(input bit port, input logic [15:0] value);
    logic [15:0] falling, read;
    falling = port ? ~value : value;
    read = tripped_in_time ? value : (port ? value | falling : value & ~falling);
    #(strobe_ns + strobe_to_output_ns);
    if (port) rd1 = (rd1 & falling) | (read & ~falling);
    else rd0 = (rd0 & falling) | (read & ~falling);
    #(tripped_in_time ? late_trip_ns : 0.0);
    if (port) rd1 = read;
    else rd0 = read;
  endtask

  // CYCLE
  // Both reads take the words stored before the edge, and the write lands once they are latched.
  always @(posedge clk) begin
    fork
      settle(0, word[ra0]);
      settle(1, word[ra1]);
    join_none
    if (we === 1'b1) word[wa] <= #(write_done_ns) wd;
    else if (we !== 1'b0) word[wa] <= #(write_done_ns) 'x;
  end

  // OWN FIGURES
  function automatic real margin_ns();
    return close_ns - trip_ns;
  endfunction

endmodule
