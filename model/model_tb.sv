`timescale 1ns / 100fs

// Drives the model with a sine, a DC level or an overload burst and writes one code a line,
// taken just before each falling clock edge. With +fir_bypass=1 the line is the conventional
// loop's code, four times the comparators' ones count.
module model_tb;

    localparam real Period = 390.625;   // ns

    real         vin = 0.0;
    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    real         jitter_rms = 0.0;
    int unsigned jitter_seed = 1;
    logic [4:0]  code;

    oursplitloopadc_model dut (
        .vin        (vin),
        .clk        (clk),
        .rst_n      (rst_n),
        .jitter_rms (jitter_rms),
        .jitter_seed(jitter_seed),
        .code       (code)
    );

    // stimulus settings
    int    clocks = 1024;
    real   amplitude_dbfs = -200.0;
    real   frequency = 1e3;
    real   dc_fs = 0.0;
    int    burst_clocks = 0;
    real   burst_dbfs = 2.0;
    string out_path = "codes.txt";
    int    fd;

    // 0 dBFS is 0.6 V differential peak, FS 1.2 V
    function automatic real input_at(input real t_ns);
        real peak, t;
        t = t_ns * 1e-9;
        peak = 0.6 * 10.0 ** (amplitude_dbfs / 20.0);
        if (burst_clocks > 0) begin
            if (t_ns < burst_clocks * Period) return 0.6 * 10.0 ** (burst_dbfs / 20.0) * $sin(6.283185307179586 * frequency * t);
            return 0.0;
        end
        return 1.2 * dc_fs + peak * $sin(6.283185307179586 * frequency * t);
    endfunction

    int fir_bypass = 0;

    task automatic write_code();
        if (fir_bypass != 0) $fdisplay(fd, "%0d", 4 * $countones(dut.fast_sel));
        else $fdisplay(fd, "%0d", code);
    endtask

    initial begin
        void'($value$plusargs("fir_bypass=%d", fir_bypass));
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("amplitude_dbfs=%g", amplitude_dbfs));
        void'($value$plusargs("frequency=%g", frequency));
        void'($value$plusargs("dc_fs=%g", dc_fs));
        void'($value$plusargs("burst_clocks=%d", burst_clocks));
        void'($value$plusargs("burst_dbfs=%g", burst_dbfs));
        void'($value$plusargs("jitter_rms=%g", jitter_rms));
        void'($value$plusargs("jitter_seed=%d", jitter_seed));
        void'($value$plusargs("out=%s", out_path));
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", out_path);

        // falling edges at 2 ns + k T as in the transistor benches; reset released at 0.2 T
        vin = input_at(0.0);
        #2.0;
        for (int k = 0; k < clocks; k++) begin
            vin = input_at($realtime);
            if (k > 0) write_code();
            clk = 1'b0;
            if (k == 0) begin
                #(0.2 * Period - 2.0) rst_n = 1'b1;
                #(0.3 * Period + 2.0);
            end else begin
                #(Period / 2.0);
            end
            vin = input_at($realtime);
            clk = 1'b1;
            #(Period / 2.0);
        end
        write_code();
        $fclose(fd);
        $finish;
    end

endmodule
