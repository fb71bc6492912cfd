`timescale 1fs / 1fs

// Real-number model of the oursplitloopadc modulator for top-level simulation. The loop filter
// is linear between events, so we carry its state exactly from event to event with the matrix
// exponential of its state equations; the input is sampled at both ideal clock edges and taken
// as linear in between. The comparators, the logic (the real adc_logic RTL) and both DACs act at
// their own jittered clock edges, so the model runs one clock edge behind the simulator's time.
module oursplitloopadc_model (
    input  real         vin,           // differential input, V
    input  logic        clk,           // ideal 2.56 MHz clock
    input  logic        rst_n,
    input  real         jitter_rms,    // s, each edge's own deviation, independent edge to edge
    input  int unsigned jitter_seed,
    output logic [4:0]  code
);

    // block parameters, nominal design values; +model_params=FILE replaces them
    real rin  = 50e3;         // input resistor, per side
    real c1   = 15.6e-12;     // first integrating capacitor
    real r2   = 200e3;
    real c2   = 1.95e-12;
    real ra1  = 102.9e3;      // summing node weights
    real ra2  = 93.5e3;
    real rz   = 100e3;
    real rs   = 343e3;        // fast DAC common-mode return
    real cs   = 0.5e-12;      // summing node to ground, comparators included
    real ota1_a0 = 3000.0;
    real ota1_gbw = 10e6;
    real ota1_swing = 1.2;
    real ota2_a0 = 3000.0;
    real ota2_gbw = 10e6;
    real ota2_swing = 1.2;
    real ota1_offset = 0.0;   // input-referred, V
    real t_pre = 2e-9;        // comparator aperture before the rising edge
    real t_dac = 3e-9;        // DAC switching after the falling edge
    real t_on [28];           // each main DAC unit's equal-charge step turning on (to the n side)
    real t_off [28];          // and turning off, after the falling edge
    real t_fast_on = 3e-9;    // the same for the fast DAC's units
    real t_fast_off = 3e-9;
    real noise_white = 60e-9;       // V/sqrt(Hz), input-referred
    real noise_flicker_1k = 30e-9;  // V/sqrt(Hz) at 1 kHz, power falling as 1/f
    real iu_main [28];
    real if_sum [7];
    real if_int [7];
    real th [7];

    // model settings
    real x1_init = 0.0;        // integrator states at time zero, differential V
    real x2_init = 0.0;
    int unsigned noise_seed = 1;
    int fir_bypass = 0;        // conventional loop: main DAC from 4 q, no FIR
    int noise_on = 1;          // 0 leaves the input-referred noise out, as in a transient
    string trace_path;         // +model_trace=FILE writes the states at every event
    int trace_fd = 0;

    // loop state: w = x + vg is the charge state of each integrator
    real w1, x1, w2, x2, vs;
    real u_last;               // input at the last event
    real i_main, i_fasts, i_fast2;
    real t_last;               // model time of the last event, s
    real vs_sampled;

    // input samples at the last three simulator edges
    real vin_t [3];
    real vin_v [3];

    // edges waiting for their turn, in model time
    real t_sample_due, t_switch_due;
    logic sample_due, switch_due;

    // logic
    logic        logic_clk;
    logic [6:0]  therm;
    logic [27:0] main_sel;
    logic [6:0]  fast_sel;

    // selections as the DAC units have taken them so far
    logic [27:0] main_applied;
    logic [6:0]  fast_applied;

    adc_logic logic_core (
        .clk      (logic_clk),
        .rst_n    (rst_n),
        .therm    (therm),
        .main_sel (main_sel),
        .fast_sel (fast_sel),
        .code     (code)
    );

    // state equations, d/dt z = M z over z = [w1 x1 w2 x2 vs u du/dt Rin i_main Rpar i_fasts
    // R2 i_fast2]; the currents enter as voltages so that every row of M has the same scale
    real rpar;
    localparam int N = 10;
    real m [N][N];
    real phi [N][N];
    // one cached exponential for each kind of step and each pair of amplifier modes
    real phi_cache [8][N][N];
    real phi_cache_h [8];
    logic saturated1, saturated2;
    logic [1:0] built_modes;

    // noise generators
    localparam int FlickerPoles = 10;
    real flicker [FlickerPoles];
    real noise_now;

    // parameters

    task automatic read_params(input string path);
        int fd, count, index;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            if (count == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %g", name, value) != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
            case (name)
                "rin": rin = value;
                "c1": c1 = value;
                "r2": r2 = value;
                "c2": c2 = value;
                "ra1": ra1 = value;
                "ra2": ra2 = value;
                "rz": rz = value;
                "rs": rs = value;
                "cs": cs = value;
                "ota1_a0": ota1_a0 = value;
                "ota1_gbw": ota1_gbw = value;
                "ota1_swing": ota1_swing = value;
                "ota2_a0": ota2_a0 = value;
                "ota2_gbw": ota2_gbw = value;
                "ota2_swing": ota2_swing = value;
                "ota1_offset": ota1_offset = value;
                "t_pre": t_pre = value;
                "t_dac": t_dac = value;
                "t_fast_on": t_fast_on = value;
                "t_fast_off": t_fast_off = value;
                "noise_white": noise_white = value;
                "noise_flicker_1k": noise_flicker_1k = value;
                default: begin
                    if ($sscanf(name, "iu_main_%d", index) == 1 && index >= 0 && index < 28) iu_main[index] = value;
                    else if ($sscanf(name, "if_sum_%d", index) == 1 && index >= 0 && index < 7) if_sum[index] = value;
                    else if ($sscanf(name, "if_int_%d", index) == 1 && index >= 0 && index < 7) if_int[index] = value;
                    else if ($sscanf(name, "th_%d", index) == 1 && index >= 0 && index < 7) th[index] = value;
                    else if ($sscanf(name, "t_on_%d", index) == 1 && index >= 0 && index < 28) t_on[index] = value;
                    else if ($sscanf(name, "t_off_%d", index) == 1 && index >= 0 && index < 28) t_off[index] = value;
                    else $fatal(1, "model: unknown parameter %s in %s", name, path);
                end
            endcase
        end
        $fclose(fd);
    endtask

    // random numbers: xorshift64*, the same sequence in every simulator; stream 0 is the
    // clock jitter, stream 1 the noise
    localparam int Jitter = 0;
    localparam int Noise = 1;
    logic [63:0] random_state [2];

    task automatic draw_uniform(input int stream, output real value);
        logic [63:0] state, product;
        state = random_state[stream];
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        random_state[stream] = state;
        product = state * 64'h2545F4914F6CDD1D;
        value = (real'(product >> 11) + 0.5) / 9007199254740992.0;
    endtask

    task automatic draw_gaussian(input int stream, output real value);
        real a, b;
        draw_uniform(stream, a);
        draw_uniform(stream, b);
        value = $sqrt(-2.0 * $ln(a)) * $cos(6.283185307179586 * b);
    endtask

    function automatic logic [63:0] seed_state(input int unsigned seed, input logic [63:0] salt);
        logic [63:0] state;
        state = {32'h9E3779B9, seed} ^ salt;
        return state == 64'd0 ? 64'd1 : state;
    endfunction

    // the loop filter's state matrix

    // A saturated amplifier holds its output, and its virtual ground follows the charge.
    task automatic build_matrix(input logic hold1, input logic hold2);
        real p1, p2;
        p1   = 6.283185307179586 * ota1_gbw / ota1_a0;
        p2   = 6.283185307179586 * ota2_gbw / ota2_a0;
        rpar = 1.0 / (1.0 / ra1 + 1.0 / ra2 + 1.0 / rz + 1.0 / rs);
        for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) m[r][c] = 0.0;

        // first integrator, C1 dw1/dt = (u - vg1)/Rin + i_main, vg1 = w1 - x1
        m[0][0] = -1.0 / (rin * c1);
        m[0][1] =  1.0 / (rin * c1);
        m[0][5] =  1.0 / (rin * c1);
        m[0][7] =  1.0 / (rin * c1);
        // ota1, dx1/dt = p1 (A1 vg1 - x1)
        m[1][0] = hold1 ? 0.0 :  p1 * ota1_a0;
        m[1][1] = hold1 ? 0.0 : -p1 * (ota1_a0 + 1.0);

        // second integrator, C2 dw2/dt = (x1 - vg2)/R2 + i_fast2
        m[2][1] =  1.0 / (r2 * c2);
        m[2][2] = -1.0 / (r2 * c2);
        m[2][3] =  1.0 / (r2 * c2);
        m[2][9] =  1.0 / (r2 * c2);
        m[3][2] = hold2 ? 0.0 :  p2 * ota2_a0;
        m[3][3] = hold2 ? 0.0 : -p2 * (ota2_a0 + 1.0);

        // summing node
        m[4][1] =  1.0 / (ra1 * cs);
        m[4][3] =  1.0 / (ra2 * cs);
        m[4][4] = -1.0 / (rpar * cs);
        m[4][8] =  1.0 / (rpar * cs);

        // input ramp
        m[5][6] = 1.0;
    endtask

    // phi = exp(M h): scaling, a Taylor series to the 10th power, squaring
    real scaled [N][N];
    real product [N][N];

    // The inputs (rows 5 to 9) never depend on the loop states, so the lower-left block of every
    // matrix here is zero and the product skips it; this saves about two thirds of the time.
    localparam int States = 5;

    task automatic multiply_into_phi(input int squaring);
        int first, last;
        for (int r = 0; r < N; r++)
            for (int c = 0; c < N; c++) begin
                product[r][c] = 0.0;
                first = (r < States) ? 0 : States;
                last  = (c < States) ? States : N;
                for (int k = first; k < last; k++)
                    product[r][c] += phi[r][k] * (squaring != 0 ? phi[k][c] : scaled[k][c]);
            end
        for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) phi[r][c] = product[r][c];
    endtask

    task automatic exponential(input real h);
        real norm, row;
        int squarings;
        norm = 0.0;
        for (int r = 0; r < N; r++) begin
            row = 0.0;
            for (int c = 0; c < N; c++) row += (m[r][c] < 0.0 ? -m[r][c] : m[r][c]) * h;
            if (row > norm) norm = row;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm = norm / 2.0;
            squarings++;
        end
        for (int r = 0; r < N; r++)
            for (int c = 0; c < N; c++) scaled[r][c] = m[r][c] * h / (2.0 ** squarings);

        // Horner: I + A (I + A/2 (I + A/3 ...))
        for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) phi[r][c] = (r == c) ? 1.0 : 0.0;
        for (int k = 10; k >= 1; k--) begin
            multiply_into_phi(0);
            for (int r = 0; r < N; r++)
                for (int c = 0; c < N; c++) phi[r][c] = phi[r][c] / k + ((r == c) ? 1.0 : 0.0);
        end
        for (int s = 0; s < squarings; s++) multiply_into_phi(1);
    endtask

    // input at a model time, linear between the simulator-edge samples
    function automatic real input_at(input real t);
        int k;
        k = (t <= vin_t[1]) ? 0 : 1;
        return vin_v[k] + (vin_v[k + 1] - vin_v[k]) * (t - vin_t[k]) / (vin_t[k + 1] - vin_t[k]);
    endfunction

    // input-referred noise: white plus flicker as a sum of first-order poles, half a decade
    // apart from 6.3 Hz to 63 kHz; poles spaced by r = sqrt(10) sum to (pi/2)/(f ln r) = 1.364/f
    task automatic draw_noise(input real dt);
        real variance, a, sum, pole, white;
        draw_gaussian(Noise, white);
        sum = noise_white * $sqrt(0.5 / dt) * white;
        variance = noise_flicker_1k ** 2 * 1000.0 * 1.5707963 / 1.3644;
        for (int j = 0; j < FlickerPoles; j++) begin
            pole = 6.3246 * (3.1622777 ** j);
            a = $exp(-6.283185307179586 * pole * dt);
            draw_gaussian(Noise, white);
            flicker[j] = a * flicker[j] + $sqrt(variance * (1.0 - a * a)) * white;
            sum += flicker[j];
        end
        noise_now = noise_on != 0 ? sum : 0.0;
    endtask

    // carry the loop to model time t, with the DAC currents as they are
    task automatic advance(input real t, input int kind);
        real h, u_next;
        int slot;
        real z [N];
        real z_next [N];
        h = t - t_last;
        if (h <= 0.0) $fatal(1, "model: events out of order at %g s (step %g s)", t, h);

        draw_noise(h);
        u_next = input_at(t) + noise_now + ota1_offset;

        // an amplifier at its swing and still driven outwards stays there for this step
        saturated1 = (x1 >=  ota1_swing && ota1_a0 * (w1 - x1) > x1) || (x1 <= -ota1_swing && ota1_a0 * (w1 - x1) < x1);
        saturated2 = (x2 >=  ota2_swing && ota2_a0 * (w2 - x2) > x2) || (x2 <= -ota2_swing && ota2_a0 * (w2 - x2) < x2);
        if ({saturated1, saturated2} != built_modes) begin
            build_matrix(saturated1, saturated2);
            built_modes = {saturated1, saturated2};
        end

        // without jitter the steps repeat to within the rounding of the time
        slot = 4 * kind + 2 * int'(saturated1) + int'(saturated2);
        if ((h - phi_cache_h[slot]) > 1e-15 || (phi_cache_h[slot] - h) > 1e-15) begin
            exponential(h);
            for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) phi_cache[slot][r][c] = phi[r][c];
            phi_cache_h[slot] = h;
        end else begin
            for (int r = 0; r < N; r++) for (int c = 0; c < N; c++) phi[r][c] = phi_cache[slot][r][c];
        end

        z = '{w1, x1, w2, x2, vs, u_last, (u_next - u_last) / h, i_main * rin, i_fasts * rpar, i_fast2 * r2};
        for (int r = 0; r < N; r++) begin
            z_next[r] = 0.0;
            for (int c = 0; c < N; c++) z_next[r] += phi[r][c] * z[c];
        end
        w1 = z_next[0];
        x1 = z_next[1];
        w2 = z_next[2];
        x2 = z_next[3];
        vs = z_next[4];
        u_last = u_next;
        t_last = t;

        // a linear amplifier that ran past its swing during the step is held there
        if (x1 >  ota1_swing) x1 =  ota1_swing;
        if (x1 < -ota1_swing) x1 = -ota1_swing;
        if (x2 >  ota2_swing) x2 =  ota2_swing;
        if (x2 < -ota2_swing) x2 = -ota2_swing;
        if (trace_fd != 0) $fdisplay(trace_fd, "%e %d %e %e %e %e %e", t, kind, x1, x1 - w1, x2, x2 - w2, vs);
    endtask

    // DAC currents from the selections the units have taken; a selected unit goes to the n side
    task automatic set_dacs();
        int ones;
        real unit_mean;
        i_main = 0.0;
        i_fasts = 0.0;
        i_fast2 = 0.0;
        if (fir_bypass != 0) begin
            ones = 0;
            unit_mean = 0.0;
            for (int k = 0; k < 7; k++) ones += fast_applied[k] ? 1 : 0;
            for (int k = 0; k < 28; k++) unit_mean += iu_main[k] / 28.0;
            i_main = (28.0 - 8.0 * ones) * unit_mean;
        end else begin
            for (int k = 0; k < 28; k++) i_main += main_applied[k] ? -iu_main[k] : iu_main[k];
        end
        for (int k = 0; k < 7; k++) begin
            i_fasts += fast_applied[k] ? -if_sum[k] : if_sum[k];
            i_fast2 += fast_applied[k] ? -if_int[k] : if_int[k];
        end
    endtask

    // an edge's deviation from the ideal clock, held within T/8 so that events keep their order
    task automatic edge_deviation(output real deviation);
        real limit, value;
        limit = 390.625e-9 / 8.0;
        draw_gaussian(Jitter, value);
        deviation = jitter_rms * value;
        if (deviation >  limit) deviation =  limit;
        if (deviation < -limit) deviation = -limit;
    endtask

    // start
    string params_path;
    logic  started = 1'b0;

    initial begin
        for (int k = 0; k < 28; k++) begin
            iu_main[k] = 12e-6 / 28.0;
            t_on[k] = 3e-9;
            t_off[k] = 3e-9;
        end
        for (int k = 0; k < 7; k++) begin
            if_sum[k] = 0.5e-6;
            if_int[k] = 0.5357e-6;
            th[k] = 0.05 * (k - 3);
        end
        if ($value$plusargs("model_params=%s", params_path)) read_params(params_path);
        void'($value$plusargs("x1_init=%g", x1_init));
        void'($value$plusargs("x2_init=%g", x2_init));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("fir_bypass=%d", fir_bypass));
        void'($value$plusargs("noise_on=%d", noise_on));
        if ($value$plusargs("model_trace=%s", trace_path)) trace_fd = $fopen(trace_path, "w");
        build_matrix(1'b0, 1'b0);
        built_modes = 2'b00;
        for (int slot = 0; slot < 8; slot++) phi_cache_h[slot] = -1.0;
        for (int j = 0; j < FlickerPoles; j++) flicker[j] = 0.0;
        random_state[Noise] = seed_state(noise_seed, 64'h5DEECE66D0000000);
        logic_clk = 1'b1;
        therm = 7'b000_1111;
        sample_due = 1'b0;
        switch_due = 1'b0;
    end

    // the first edge sets time, states and the mid-scale DACs
    task automatic start(input real t);
        for (int k = 0; k < 3; k++) begin
            vin_t[k] = t - (2 - k) * 195.3125e-9;
            vin_v[k] = vin;
        end
        random_state[Jitter] = seed_state(jitter_seed, 64'hA5A5A5A5_00000000);
        x1 = x1_init;
        x2 = x2_init;
        w1 = x1 + x1 / ota1_a0;
        w2 = x2 + x2 / ota2_a0;
        vs = (x1 / ra1 + x2 / ra2) * (1.0 / (1.0 / ra1 + 1.0 / ra2 + 1.0 / rz + 1.0 / rs));
        u_last = vin + ota1_offset;
        t_last = t;
        main_applied = 28'h0003fff;
        fast_applied = 7'b000_1111;
        set_dacs();
        started = 1'b1;
    endtask

    // A falling edge's switching. All units switch at t_dac. A unit whose step comes e later
    // (earlier) than that leaves its current on the old side e longer (shorter), which is a
    // charge of twice its current times e; the charge lands on its integrator at once, because
    // e is picoseconds against the loop's nanoseconds.
    task automatic switch_dacs(input real t_edge);
        real charge_main, charge_sum, charge_int;
        advance(t_edge + t_dac, 0);
        charge_main = 0.0;
        for (int k = 0; k < 28; k++) begin
            if (main_sel[k] && !main_applied[k]) charge_main += 2.0 * iu_main[k] * (t_on[k] - t_dac);
            if (!main_sel[k] && main_applied[k]) charge_main -= 2.0 * iu_main[k] * (t_off[k] - t_dac);
        end
        charge_sum = 0.0;
        charge_int = 0.0;
        for (int k = 0; k < 7; k++) begin
            if (fast_sel[k] && !fast_applied[k]) begin
                charge_sum += 2.0 * if_sum[k] * (t_fast_on - t_dac);
                charge_int += 2.0 * if_int[k] * (t_fast_on - t_dac);
            end
            if (!fast_sel[k] && fast_applied[k]) begin
                charge_sum -= 2.0 * if_sum[k] * (t_fast_off - t_dac);
                charge_int -= 2.0 * if_int[k] * (t_fast_off - t_dac);
            end
        end
        main_applied = main_sel;
        fast_applied = fast_sel;

        // the conventional loop's main DAC follows the fast DAC's count and carries no unit charges
        if (fir_bypass == 0) w1 += charge_main / c1;
        w2 += charge_int / c2;
        vs += charge_sum / cs;
        set_dacs();
    endtask

    // every clock edge: the simulator's time, the first edge's start and an input sample
    task automatic clock_edge(output real t);
        t = $realtime * 1e-15;
        if (!started) start(t);
        take_input_sample(t);
    endtask

    task automatic take_input_sample(input real t);
        vin_t[0] = vin_t[1];
        vin_v[0] = vin_v[1];
        vin_t[1] = vin_t[2];
        vin_v[1] = vin_v[2];
        vin_t[2] = t;
        vin_v[2] = vin;
    endtask

    // rising edge: the last falling edge's DAC switch, then this edge's sampling waits
    always @(posedge clk) begin
        real t, deviation;
        clock_edge(t);
        if (switch_due) begin
            switch_dacs(t_switch_due);
            switch_due = 1'b0;
        end
        edge_deviation(deviation);
        t_sample_due = t + deviation - t_pre;
        sample_due = 1'b1;
        logic_clk = 1'b1;
    end

    // falling edge: the comparators decide on the last rising edge, the logic registers
    always @(negedge clk) begin
        real t, deviation;
        clock_edge(t);
        if (sample_due) begin
            advance(t_sample_due, 1);
            vs_sampled = vs;
            for (int k = 0; k < 7; k++) therm[k] = vs_sampled > th[k];
            sample_due = 1'b0;
        end
        edge_deviation(deviation);
        t_switch_due = t + deviation;
        switch_due = 1'b1;
        logic_clk = 1'b0;
    end

endmodule
