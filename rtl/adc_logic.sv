// Feedback logic of the modulator. On every falling clock edge we count the ones of the
// comparator thermometer code q, register the FIR code q + 2 q1 + q2 (0 to 28), and turn
// exactly that many of the 28 main DAC units on by data-weighted averaging: a ring that starts
// at a pointer, which then moves on by the code. The comparator levels are retimed to the
// fast DAC on the same edge.
module adc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  therm,
    output logic [27:0] main_sel,
    output logic [6:0]  fast_sel,
    output logic [4:0]  code
);

    localparam int Units = 28;

    // Reset asserts asynchronously, so the DACs sit at mid-scale from power-up even before the
    // clock runs. Release is synchronized to the falling edge to avoid a recovery race.
    logic [1:0] release_sync;
    logic       core_rst_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign core_rst_n = release_sync[1];

    // ones count
    logic [2:0] ones;

    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++) ones = ones + {2'b00, therm[k]};
    end

    // FIR, taps 1 2 1
    logic [2:0] q1, q2;
    logic [4:0] code_next;

    assign code_next = {2'b00, ones} + {1'b0, q1, 1'b0} + {2'b00, q2};

    // data-weighted averaging
    logic [4:0]       pointer;
    logic [4:0]       offset [Units];
    logic [Units-1:0] selection;
    logic [5:0]       pointer_sum;
    logic [4:0]       pointer_next;

    // unit i is on when it lies fewer than code_next places past the pointer, around the ring
    always_comb begin
        for (int i = 0; i < Units; i++) begin
            offset[i]    = 5'(i) - pointer + (5'(i) < pointer ? 5'(Units) : 5'd0);
            selection[i] = offset[i] < code_next;
        end
    end

    assign pointer_sum  = {1'b0, pointer} + {1'b0, code_next};
    assign pointer_next = pointer_sum >= 6'(Units) ? 5'(pointer_sum - 6'(Units)) : pointer_sum[4:0];

    // output registers
    // Mid-scale: code 14 on units 0 to 13, so the pointer waits at 14. The history is the
    // alternating 4, 3, 4 of a zero input, so code 14 = 4 + 2*3 + 4 is an FIR output and the
    // next code is 14 or 15. The fast DAC holds the latest four units (therm[3:0]).
    always_ff @(negedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            q1       <= 3'd4;
            q2       <= 3'd3;
            code     <= 5'd14;
            fast_sel <= 7'b000_1111;
            main_sel <= 28'h0003fff;
            pointer  <= 5'd14;
        end else begin
            q1       <= ones;
            q2       <= q1;
            code     <= code_next;
            fast_sel <= therm;
            main_sel <= selection;
            pointer  <= pointer_next;
        end
    end

endmodule
