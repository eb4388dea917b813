// Reset test of offset_search from an unknown start

`timescale 1ns / 1ps

module offset_search_reset_tb;

  localparam int LSB_NA = 500;
  localparam int OFFSET_NA = -3100;

  logic tck = 1'bx;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic comp = 1'bz;
  logic [5:0] dac;
  logic sdo;
  logic done;

  // output bits found unknown after a reset, as {done, sdo, dac}
  logic [7:0] unknown = '0;
  int samples = 0;
  bit latch_on = 1'b0;

  offset_search dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(test_en),
      .comp(comp),
      .dac(dac),
      .sdo(sdo),
      .done(done)
  );

  // latch, once the analog side is enabled
  always @(negedge tck)
    if (latch_on) comp <= #2 OFFSET_NA + LSB_NA * (int'(dac) - 32) > 0;

  // each output bit alone, so that the count names the bits
  task automatic sample(string when);
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (dac[bit_index] !== 1'b0 && dac[bit_index] !== 1'b1) begin
        unknown[bit_index] = 1'b1;
        $display("UNKNOWN at %t, %s: dac[%0d]=%b", $realtime, when, bit_index, dac[bit_index]);
      end
    if (sdo !== 1'b0 && sdo !== 1'b1) begin
      unknown[6] = 1'b1;
      $display("UNKNOWN at %t, %s: sdo=%b", $realtime, when, sdo);
    end
    if (done !== 1'b0 && done !== 1'b1) begin
      unknown[7] = 1'b1;
      $display("UNKNOWN at %t, %s: done=%b", $realtime, when, done);
    end
  endtask

  task automatic clock(int periods, bit check);
    repeat (periods) begin
      #99 tck = 1'b1;
      #1 if (check) sample("after a rising edge");
      #99 tck = 1'b0;
      #1 if (check) sample("after a falling edge");
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // unknown start: registers, TCK, RST_N and TEST_EN at X, COMP floating
    #50 tck = 1'b0;
    clock(3, 1'b0);

    // reset with the clock running and the inputs still unknown
    #20 rst_n = 1'b0;
    #1 sample("RST_N just low");
    clock(3, 1'b1);

    // out of reset with TEST_EN low and COMP floating, as the latch is off
    test_en = 1'b0;
    #20 rst_n = 1'b1;
    #1 sample("RST_N just high");
    clock(3, 1'b1);

    // a whole search with the latch on
    latch_on = 1'b1;
    test_en = 1'b1;
    clock(16, 1'b1);
    if (done !== 1'b1) $display("ABORT: no DONE after the search");

    // An unknown decision fills the registers with X, which is not counted. The next reset must clear them.
    latch_on = 1'b0;
    #20 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #1 comp = 1'bx;
    clock(4, 1'b0);
    #20 rst_n = 1'b0;
    #1 sample("RST_N low after unknown decisions");
    #20 rst_n = 1'b1;
    test_en = 1'b0;
    clock(2, 1'b1);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
