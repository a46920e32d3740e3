// Trim register for d_cosim
`timescale 1ns / 1ps

// One vector each way, since Verilator's vlnggen reorders separate ports. d_cosim hands over a
// vector's bits most significant first, so the deck's [rst_n sclk sdi ld] and [sdo trim4 ... trim0]
// land in pins_in[3:0] and pins_out[5:0] in that order.
module mustep_trim_cosim (
    input  logic [3:0] pins_in,
    output logic [5:0] pins_out
);

    mustep_trim register (
        .rst_n (pins_in[3]),
        .sclk  (pins_in[2]),
        .sdi   (pins_in[1]),
        .ld    (pins_in[0]),
        .sdo   (pins_out[5]),
        .trim  (pins_out[4:0])
    );

endmodule
