// Switching activity of the routed adc_logic netlist for the power estimate: random comparator
// levels at 2.56 MHz, dumped to a VCD after reset. With +levels=FILE the levels are the stored
// ones of the logic_current bench instead, with its clock, reset and comparator timing and its
// window of +clocks=N clocks, and the codes are checked against the file's.
`timescale 1ns / 1ps

module adc_logic_activity_tb;

    localparam real Period = 390.625;
    localparam int  Cycles = 2000;
    localparam int  FirstCodeEdge = 3;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [6:0]  therm = '0;
    logic [27:0] main_sel;
    logic [6:0]  fast_sel;
    logic [4:0]  code;

    adc_logic dut (.*);

    string path;
    bit    stored = 0;
    int    clocks = 256;
    int    levels[$];
    int    codes[$];

    function automatic logic [6:0] thermometer(int level);
        return 7'((1 << level) - 1);
    endfunction

    task automatic read_levels();
        int fd, level, expected;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "activity: cannot open %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%d %d", level, expected) != 2) $fatal(1, "activity: bad line %s", line);
            levels.push_back(level);
            codes.push_back(expected);
        end
        $fclose(fd);
        if (levels.size() < clocks) $fatal(1, "activity: %0d clocks asked, %0d stored", clocks, levels.size());
    endtask

    // random levels: a new uniform level every clock, 20 ns after the rising edge
    int unsigned seed = 7;

    task automatic random_run();
        fork
            forever #(Period / 2) clk = ~clk;
            forever @(posedge clk) therm <= #20 7'((1 << ($urandom(seed) % 8)) - 1);
        join_none
        seed = $urandom(seed);
        #(3 * Period) rst_n = 1;
        #(4 * Period);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #(Cycles * Period);
        $dumpoff;
        if ((^{code, fast_sel, main_sel}) === 1'bx) $fatal(1, "activity: unknown outputs");
        $display("activity: %0d cycles dumped", Cycles);
    endtask

    // stored levels: falling edges at 2 ns + k Ts, reset released at 0.2 Ts, each level 20 ns
    // after the rising edge before the falling edge that samples it, the first at edge 3
    task automatic stored_run();
        int errors = 0;
        read_levels();
        clk = 1;
        therm = thermometer(levels[0]);
        fork
            begin
                #2.0;
                forever begin
                    clk = 0;
                    #(Period / 2);
                    clk = 1;
                    #(Period / 2);
                end
            end
            begin
                #(0.2 * Period) rst_n = 1;
                for (int index = 1; index < clocks; index++) begin
                    #(2.0 + (FirstCodeEdge + index - 0.5) * Period + 20.0 - $realtime);
                    therm = thermometer(levels[index]);
                end
            end
        join_none
        #(FirstCodeEdge * Period);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        for (int index = 0; index < clocks; index++) begin
            #(Period);
            if (code !== 5'(codes[index])) errors++;
        end
        $dumpoff;
        if (errors != 0) $fatal(1, "activity: %0d codes differ from %s", errors, path);
        $display("activity: %0d cycles dumped", clocks);
    endtask

    initial begin
        stored = $value$plusargs("levels=%s", path);
        void'($value$plusargs("clocks=%d", clocks));
        if (stored) stored_run();
        else random_run();
        $finish;
    end

endmodule
