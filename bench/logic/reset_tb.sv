// ----------------------------------------------------------------------------
// reset_tb.sv     pll_ctrl outputs after reset with unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b1;
  logic        rst_n   = 1'b0;
  logic        fb, up, dn;
  logic [2:0]  bus_addr;
  logic        bus_write;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic [3:0]  band;
  logic [5:0]  icp;
  logic [1:0]  ratio;
  logic        pd, en, test_up, test_dn, preset, bypass, lock;

  logic [39:0] outputs;
  logic [39:0] unknown;
  int          unknown_count;

  pll_ctrl dut (.*);

  always #10 clk_ref = ~clk_ref;

  assign outputs = {bus_rdata, band, icp, ratio, pd, en, test_up, test_dn, preset, bypass, lock};

  // an output bit counts once however often it is seen unknown
  task automatic check();
    for (int i = 0; i < 40; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    fb        = 1'bx;
    up        = 1'bx;
    dn        = 1'bx;
    bus_addr  = 3'bxxx;
    bus_write = 1'bx;
    bus_wdata = 'x;
    unknown   = '0;

    // reset held with the clock running
    repeat (8) @(posedge clk_ref);
    #3 check();

    // released, inputs still unknown
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk_ref);
      #3 check();
    end
    repeat (64) @(posedge clk_ref);
    #3 check();

    unknown_count = 0;
    for (int i = 0; i < 40; i++) unknown_count += unknown[i];
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
