// Self-checking testbench of the trim register, two registers chained on one sclk
`timescale 1ns / 1ps

module mustep_trim_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real SETTLE_NS = 5.0;
    localparam real WATCHDOG_NS = 1.0e6;
    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam int CODES = 32;
    localparam int REPORTED = 20;

    logic rst_n = 1'b1;
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic ld = 1'b0;

    logic chain;
    logic sdo;
    logic [4:0] trim_first;
    logic [4:0] trim_second;

    mustep_trim first (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .ld(ld),
        .sdo(chain), .trim(trim_first)
    );

    mustep_trim second (
        .rst_n(rst_n), .sclk(sclk), .sdi(chain), .ld(ld),
        .sdo(sdo), .trim(trim_second)
    );

    // reference model
    logic [4:0] model_shift [2];
    logic [4:0] model_trim [2];
    logic model_sdo [2];

    integer seed = 20261;
    int checks = 0;
    int failures = 0;
    bit loaded_first [CODES];
    bit loaded_second [CODES];
    int permutation [2][CODES];

    function automatic int pick(int count);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return value % count;
    endfunction

    task automatic check(string what, logic [4:0] seen, logic [4:0] expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0.1f ns: %s reads %b, expected %b", $realtime, what, seen, expected);
        end
    endtask

    task automatic check_outputs(string when);
        check({"trim of the first register ", when}, trim_first, model_trim[0]);
        check({"trim of the second register ", when}, trim_second, model_trim[1]);
        check({"sdo of the first register ", when}, {4'b0, chain}, {4'b0, model_sdo[0]});
        check({"sdo of the second register ", when}, {4'b0, sdo}, {4'b0, model_sdo[1]});
    endtask

    // model events
    task automatic model_rise;
        model_shift[1] = {model_shift[1][3:0], model_sdo[0]};
        model_shift[0] = {model_shift[0][3:0], sdi};
    endtask

    task automatic model_fall;
        model_sdo[0] = model_shift[0][4];
        model_sdo[1] = model_shift[1][4];
    endtask

    task automatic model_load;
        model_trim[0] = model_shift[0];
        model_trim[1] = model_shift[1];
    endtask

    task automatic model_reset;
        for (int index = 0; index < 2; index++) begin
            model_shift[index] = RESET_CODE;
            model_trim[index] = RESET_CODE;
            model_sdo[index] = RESET_CODE[4];
        end
    endtask

    // bus cycles
    // Every cycle starts 5 ns after the last edge, so back-to-back bits keep the 100 ns period.
    // rst_n stays 10 ns clear of every sclk edge and rising ld, as its pin timing asks.
    task automatic wait_until(real time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic reset_inside(real start, string phase);
        wait_until(start + 10);
        rst_n = 1'b0;
        model_reset();
        #(SETTLE_NS) check_outputs({"in reset with ", phase, " high"});
        wait_until(start + 25);
        rst_n = 1'b1;
        #(SETTLE_NS) check_outputs({"after reset with ", phase, " high"});
    endtask

    task automatic pulse_reset;
        #(10 + pick(30));
        rst_n = 1'b0;
        model_reset();
        #(SETTLE_NS) check_outputs("in reset");
        #(10 + pick(40));
        rst_n = 1'b1;
        #(SETTLE_NS) check_outputs("after reset");
        #(10);
    endtask

    // sdi changes 10 to 40 ns ahead of the rising sclk.
    task automatic shift_bit(logic value, bit reset_while_high);
        real setup;
        real rise;
        setup = 10 + pick(31);
        #(PERIOD_NS / 2 - SETTLE_NS - setup);
        sdi = value;
        #(setup);
        sclk = 1'b1;
        rise = $realtime;
        model_rise();
        #(SETTLE_NS) check_outputs("after a rising sclk");
        if (reset_while_high) reset_inside(rise, "sclk");
        wait_until(rise + PERIOD_NS / 2);
        sclk = 1'b0;
        model_fall();
        #(SETTLE_NS) check_outputs("after a falling sclk");
    endtask

    task automatic shift_code(logic [4:0] code);
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            shift_bit(code[bit_index], 1'b0);
    endtask

    // ld rises at least half a period after the last rising sclk, and the next rising sclk
    // follows at least half a period after ld rises.
    task automatic load(bit reset_while_high);
        real rise;
        #(pick(21));
        ld = 1'b1;
        rise = $realtime;
        model_load();
        #(SETTLE_NS) check_outputs("after ld");
        if (reset_while_high) reset_inside(rise, "ld");
        wait_until(rise + PERIOD_NS / 2);
        ld = 1'b0;
        wait_until(rise + PERIOD_NS);
    endtask

    task automatic shuffle(int register);
        int other;
        int held;
        for (int code = 0; code < CODES; code++) permutation[register][code] = code;
        for (int index = CODES - 1; index > 0; index--) begin
            other = pick(index + 1);
            held = permutation[register][index];
            permutation[register][index] = permutation[register][other];
            permutation[register][other] = held;
        end
    endtask

    // watchdog
    initial begin
        #(WATCHDOG_NS);
        failures++;
        $display("watchdog expired at %0.1f ns", $realtime);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stimulus
    initial begin
        int codes_loaded;
        logic [4:0] code_first;
        logic [4:0] code_second;

        if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);
        shuffle(0);
        shuffle(1);

        // power-on reset
        #(20);
        rst_n = 1'b0;
        model_reset();
        #(SETTLE_NS) check_outputs("in the first reset");
        #(40);
        rst_n = 1'b1;
        #(SETTLE_NS) check_outputs("after the first reset");
        load(1'b0);

        for (int step = 0; step < CODES; step++) begin
            code_first = permutation[0][step][4:0];
            code_second = permutation[1][step][4:0];

            // stray bits, stray loads and resets, checked against the model only
            if (pick(4) == 0) begin
                for (int count = 1 + pick(7); count > 0; count--)
                    shift_bit(pick(2), pick(8) == 0);
            end
            if (pick(5) == 0) load(pick(4) == 0);
            if (pick(8) == 0) begin
                pulse_reset();
                load(1'b0);
            end

            // the second register's code goes in first, and a stray load may come between
            shift_code(code_second);
            if (pick(6) == 0) load(1'b0);
            shift_code(code_first);
            load(1'b0);
            check("planned code in the first register", trim_first, code_first);
            check("planned code in the second register", trim_second, code_second);
            if (trim_first === code_first) loaded_first[code_first] = 1'b1;
            if (trim_second === code_second) loaded_second[code_second] = 1'b1;

            if (pick(6) == 0) load(1'b0);
        end

        // reset after a loaded code, which clears the shift register too
        pulse_reset();
        load(1'b0);
        check("trim of the first register, loaded after reset", trim_first, RESET_CODE);
        check("trim of the second register, loaded after reset", trim_second, RESET_CODE);

        codes_loaded = 0;
        for (int code = 0; code < CODES; code++) begin
            codes_loaded += loaded_first[code] + loaded_second[code];
            checks++;
            if (!(loaded_first[code] && loaded_second[code])) begin
                failures++;
                $display("FAIL: code %0d was not loaded into both registers", code);
            end
        end

        $display("codes_loaded = %0d", codes_loaded);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
