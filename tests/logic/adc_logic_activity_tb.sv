// Switching activity of the routed adc_logic netlist for the power estimate: random comparator
// levels at 2.56 MHz, dumped to a VCD after reset.
`timescale 1ns / 1ps

module adc_logic_activity_tb;

    localparam real Period = 390.625;
    localparam int  Cycles = 2000;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [6:0]  therm = '0;
    logic [27:0] main_sel;
    logic [6:0]  fast_sel;
    logic [4:0]  code;

    adc_logic dut (.*);

    always #(Period / 2) clk = ~clk;

    // a new uniform level every clock, 20 ns after the rising edge
    int unsigned seed = 7;
    always @(posedge clk) therm <= #20 7'((1 << ($urandom(seed) % 8)) - 1);

    initial begin
        seed = $urandom(seed);
        #(3 * Period) rst_n = 1;
        #(4 * Period);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #(Cycles * Period);
        $dumpoff;
        if ((^{code, fast_sel, main_sel}) === 1'bx) $fatal(1, "activity: unknown outputs");
        $display("activity: %0d cycles dumped", Cycles);
        $finish;
    end

endmodule
