// MOLT SAR co-simulation wrapper

// Keep one input and one output vector, because vlnggen reorders scalar
// ports. Note that d_cosim lists vector bits from the MSB, so a deck connects
// [regulated ready comp rst_n clk] and [valid done eq cal trim6 ... trim0].
module molt_sar_cosim (
    input  logic [4:0]  din,
    output logic [10:0] dout
);

    molt_sar sar (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .comp      (din[2]),
        .ready     (din[3]),
        .regulated (din[4]),
        .trim      (dout[6:0]),
        .cal       (dout[7]),
        .eq        (dout[8]),
        .done      (dout[9]),
        .valid     (dout[10])
    );

endmodule
