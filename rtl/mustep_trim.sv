// Trim register of the regulator's output divider.
// A 5-bit shift register takes sdi on each rising sclk, most significant bit
// first, and a rising ld copies it to trim. Reset puts code 16, the untrimmed
// ratio, in both. sdo is the shift register's last bit, moved to the falling
// sclk edge, so registers can share one sclk in a chain.
module mustep_trim (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       ld,
    output logic       sdo,
    output logic [4:0] trim
);

    localparam logic [4:0] RESET_CODE = 5'd16;

    logic [4:0] shift;

    // shift register
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) shift <= RESET_CODE;
        else        shift <= {shift[3:0], sdi};
    end

    // chain output
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) sdo <= RESET_CODE[4];
        else        sdo <= shift[4];
    end

    // output register
    always_ff @(posedge ld or negedge rst_n) begin
        if (!rst_n) trim <= RESET_CODE;
        else        trim <= shift;
    end

endmodule
