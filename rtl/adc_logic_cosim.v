// One input and one output vector, so that vlnggen keeps the bit order for d_cosim.
module adc_logic_cosim (
    input  wire [8:0]  in,
    output wire [39:0] out
);

    adc_logic core (
        .clk      (in[7]),
        .rst_n    (in[8]),
        .therm    (in[6:0]),
        .main_sel (out[27:0]),
        .fast_sel (out[34:28]),
        .code     (out[39:35])
    );

endmodule
