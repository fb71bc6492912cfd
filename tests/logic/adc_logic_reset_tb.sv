// Reset test for Icarus: outputs must be known and at mid-scale with no clock running, stay
// there through the release, and stay known once the loop runs.
`timescale 1ns / 1ps

module adc_logic_reset_tb;

    localparam real Period = 390.625;

    logic        clk;
    logic        rst_n;
    logic [6:0]  therm;
    logic [27:0] main_sel;
    logic [6:0]  fast_sel;
    logic [4:0]  code;

    int unknown_bits = 0;
    int failures     = 0;
    int checks       = 0;

    adc_logic dut (.*);

    // every output bit, counting x and z, against the expected word
    task automatic check(input string when, input logic [39:0] expected);
        logic [39:0] word;
        word = {code, fast_sel, main_sel};
        checks++;
        for (int b = 0; b < 40; b++)
            if (word[b] !== 1'b0 && word[b] !== 1'b1) unknown_bits++;
        if (word !== expected) begin
            failures++;
            $display("reset test: %s: got %h, expected %h", when, word, expected);
        end
    endtask

    function automatic logic [39:0] pack(int code_value, logic [6:0] fast, logic [27:0] units);
        return {5'(code_value), fast, units};
    endfunction

    function automatic int ones(logic [6:0] levels);
        int count = 0;
        for (int k = 0; k < 7; k++) count += levels[k];
        return count;
    endfunction

    localparam logic [39:0] MidScale = {5'd14, 7'b000_1111, 28'h0003fff};

    task automatic falling_edge(input logic [6:0] levels);
        #(Period / 4) clk = 1;
        #(Period / 4) therm = levels;
        #(Period / 4) clk = 0;
        #(Period / 4);
    endtask

    logic [6:0] pattern [8] = '{7'b111_1111, 7'b000_0000, 7'b000_0111, 7'b001_0111,
                                7'b011_1111, 7'b000_0001, 7'b111_1111, 7'b000_1111};

    initial begin
        int q1, q2, next, pointer;
        logic [27:0] units;

        // power-up: reset low, clock absent
        clk   = 0;
        therm = 7'b101_0101;
        rst_n = 0;
        #100 check("reset, no clock", MidScale);

        // clock runs in reset
        repeat (3) begin
            falling_edge(7'b111_1111);
            check("reset, clocked", MidScale);
        end

        // release between edges; the synchronizer holds the core for two edges
        #(Period / 8) rst_n = 1;
        repeat (2) begin
            falling_edge(7'b111_1111);
            check("release", MidScale);
        end

        // run
        q1 = 4;
        q2 = 3;
        pointer = 14;
        foreach (pattern[n]) begin
            falling_edge(pattern[n]);
            next = ones(pattern[n]) + 2 * q1 + q2;
            units = '0;
            for (int k = 0; k < next; k++) units[(pointer + k) % 28] = 1'b1;
            pointer = (pointer + next) % 28;
            q2 = q1;
            q1 = ones(pattern[n]);
            check("running", pack(next, pattern[n], units));
        end

        // assert reset between edges, no clock edge needed
        #(Period / 8) rst_n = 0;
        #10 check("reset mid-run", MidScale);
        falling_edge(7'b000_0000);
        check("reset mid-run, clocked", MidScale);

        $display("reset test: checks %0d unknown %0d failures %0d", checks, unknown_bits, failures);
        $finish;
    end

endmodule
