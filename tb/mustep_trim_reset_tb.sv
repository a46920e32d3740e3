// Reset test of the trim register, with sclk and ld idle low in one copy and idle high in the other
`timescale 1ns / 1ps

module mustep_trim_reset_tb;

    localparam logic [5:0] RESET_OUTPUTS = {1'b1, 5'd16};
    localparam int CHECKS_IN_RESET = 3;
    localparam int CHECKS_RELEASED = 5;

    logic rst_n = 1'b1;
    logic idle_low = 1'b0;
    logic idle_high = 1'b1;

    logic sdo_low;
    logic sdo_high;
    logic [4:0] trim_low;
    logic [4:0] trim_high;

`ifdef USE_POWER_PINS
    supply1 vdd;
    supply0 vss;
`endif

    mustep_trim dut_low (
`ifdef USE_POWER_PINS
        .VDD(vdd), .VSS(vss),
`endif
        .rst_n(rst_n), .sclk(idle_low), .sdi(idle_high), .ld(idle_low),
        .sdo(sdo_low), .trim(trim_low)
    );

    mustep_trim dut_high (
`ifdef USE_POWER_PINS
        .VDD(vdd), .VSS(vss),
`endif
        .rst_n(rst_n), .sclk(idle_high), .sdi(idle_low), .ld(idle_high),
        .sdo(sdo_high), .trim(trim_high)
    );

    int unknown_before = 0;
    int unknown_outputs = 0;
    int reset_mismatches = 0;

    function automatic int count_unknown(logic [5:0] outputs);
        int count = 0;
        for (int index = 0; index < 6; index++)
            if ($isunknown(outputs[index])) count++;
        return count;
    endfunction

    task automatic check(string when);
        logic [5:0] low;
        logic [5:0] high;
        low = {sdo_low, trim_low};
        high = {sdo_high, trim_high};
        unknown_outputs += count_unknown(low) + count_unknown(high);
        for (int index = 0; index < 6; index++) begin
            if (low[index] !== RESET_OUTPUTS[index]) reset_mismatches++;
            if (high[index] !== RESET_OUTPUTS[index]) reset_mismatches++;
        end
        if (low !== RESET_OUTPUTS || high !== RESET_OUTPUTS)
            $display("FAIL at %0.1f ns, %s: sdo and trim read %b (idle low) and %b (idle high), expected %b",
                     $realtime, when, low, high, RESET_OUTPUTS);
    endtask

    initial begin
        // The registers start unknown, which the test needs in order to mean anything.
        #(20);
        unknown_before = count_unknown({sdo_low, trim_low}) + count_unknown({sdo_high, trim_high});

        rst_n = 1'b0;
        repeat (CHECKS_IN_RESET) begin
            #(20);
            check("in reset");
        end

        rst_n = 1'b1;
        repeat (CHECKS_RELEASED) begin
            #(40);
            check("after reset");
        end

        $display("unknown_before_reset = %0d", unknown_before);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_mismatches = %0d", reset_mismatches);
        $finish;
    end

endmodule
