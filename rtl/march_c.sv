// March-C self-test controller for the 16-word by 16-bit register file, comparing both read ports.
module march_c (
  input  logic        clk,
  input  logic        reset,            // synchronous, active high
  input  logic        start,
  output logic        done,
  output logic        passed,
  output logic        failed,
  output logic [3:0]  failing_address,  // first address read wrong

  output logic        write_enable,
  output logic [3:0]  write_address,
  output logic [15:0] write_data,
  output logic [3:0]  read_address0,
  output logic [3:0]  read_address1,
  input  logic [15:0] read_data0,
  input  logic [15:0] read_data1
);

  // MARCH ELEMENTS
  // 0: up w0, 1: up r0 w1, 2: up r1 w0, 3: down r0 w1, 4: down r1 w0, 5: up r0
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  function automatic logic descending(input logic [2:0] element);
    return element == 3'd3 || element == 3'd4;
  endfunction

  function automatic logic writes(input logic [2:0] element);
    return element != LAST_ELEMENT;
  endfunction

  function automatic logic reads(input logic [2:0] element);
    return element != 3'd0;
  endfunction

  function automatic logic written_value(input logic [2:0] element);
    return element == 3'd1 || element == 3'd3;
  endfunction

  function automatic logic read_value(input logic [2:0] element);
    return element == 3'd2 || element == 3'd4;
  endfunction

  function automatic logic [3:0] first_address(input logic [2:0] element);
    return descending(element) ? 4'd15 : 4'd0;
  endfunction

  // STATE
  logic       busy;                     // from start until the last compare
  logic       running;                  // a request is on the memory pins
  logic [2:0] element;
  logic [3:0] address;
  logic       write_value;
  logic       issue_read, issue_value, issue_last;
  logic       check_read, check_value, check_last;
  logic [3:0] check_address;

  logic       next_running;
  logic [2:0] next_element;
  logic [3:0] next_address;
  logic       launch;
  logic       mismatch;

  assign write_address = address;
  assign read_address0 = address;
  assign read_address1 = address;
  assign write_data    = {16{write_value}};

  // NEXT REQUEST
  assign launch = start && !busy;

  always_comb begin
    next_running = running;
    next_element = element;
    next_address = address;
    if (launch) begin
      next_running = 1'b1;
      next_element = 3'd0;
      next_address = first_address(3'd0);
    end else if (running) begin
      if (address != (descending(element) ? 4'd0 : 4'd15))
        next_address = descending(element) ? address - 4'd1 : address + 4'd1;
      else if (element == LAST_ELEMENT)
        next_running = 1'b0;
      else begin
        next_element = element + 3'd1;
        next_address = first_address(element + 3'd1);
      end
    end
  end

  // COMPARE
  // Written as an if so that an unknown RD in simulation lands in the mismatch branch.
  always_comb begin
    if (read_data0 == {16{check_value}} && read_data1 == {16{check_value}})
      mismatch = 1'b0;
    else
      mismatch = 1'b1;
  end

  // REGISTERS
  // The macro samples a request one edge after it is issued and its RD is sampled here at
  // the edge after that, so every request passes through an issue and a check stage.
  always_ff @(posedge clk) begin
    if (reset) begin
      busy            <= 1'b0;
      running         <= 1'b0;
      element         <= 3'd0;
      address         <= 4'd0;
      write_enable    <= 1'b0;
      write_value     <= 1'b0;
      issue_read      <= 1'b0;
      issue_value     <= 1'b0;
      issue_last      <= 1'b0;
      check_read      <= 1'b0;
      check_value     <= 1'b0;
      check_last      <= 1'b0;
      check_address   <= 4'd0;
      done            <= 1'b0;
      passed          <= 1'b0;
      failed          <= 1'b0;
      failing_address <= 4'd0;
    end else begin
      running      <= next_running;
      element      <= next_element;
      address      <= next_address;
      write_enable <= next_running && writes(next_element);
      write_value  <= next_running && written_value(next_element);
      issue_read   <= next_running && reads(next_element);
      issue_value  <= read_value(next_element);
      issue_last   <= next_running && next_element == LAST_ELEMENT && next_address == 4'd15;

      check_read    <= issue_read;
      check_value   <= issue_value;
      check_last    <= issue_last;
      check_address <= address;

      if (launch) begin
        busy            <= 1'b1;
        done            <= 1'b0;
        passed          <= 1'b0;
        failed          <= 1'b0;
        failing_address <= 4'd0;
      end else if (check_read && mismatch && !failed) begin
        failed          <= 1'b1;
        failing_address <= check_address;
      end

      if (check_last) begin
        busy   <= 1'b0;
        done   <= 1'b1;
        passed <= !failed && !mismatch;
      end
    end
  end

endmodule
