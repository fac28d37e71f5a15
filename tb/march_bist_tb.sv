`timescale 1ns / 1ps

module march_bist_tb;
    import macro_faults::*;

    localparam real PERIOD_NS = 20.0;
    localparam int ACCESSES = 1280;
    localparam int START_LIMIT = 4;
    localparam int CYCLE_LIMIT = 1400;

    typedef struct packed {
        logic       found;
        logic       background;
        logic [2:0] element;
        logic [5:0] address;
    } detection_t;

    localparam detection_t NONE = '0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic busy, done, fail, fail_background, cs, we;
    logic [2:0] fail_element;
    logic [5:0] fail_addr, addr;
    logic [3:0] din, dout;

    march_bist engine (
        .clk, .rst_n, .start, .busy, .done, .fail, .fail_element, .fail_addr, .fail_background,
        .cs, .we, .addr, .din, .dout
    );

    macro_model memory (.clk, .cs, .we, .addr, .din, .dout);

    always #(PERIOD_NS / 2) clk = !clk;

    // March C- as written: the operations of each element and its address order
    string operations[6];
    logic descending[6];

    int failures = 0;
    int cases = 0;
    string failed_cases = "";

    function automatic detection_t detection(input logic background, input int element, input int address);
        return {1'b1, background, element[2:0], address[5:0]};
    endfunction

    function automatic string describe(input detection_t seen);
        if (!seen.found) return "no failure";
        return $sformatf("background %0d, M%0d, address %0d", seen.background, seen.element, seen.address);
    endfunction

    task automatic reference(output detection_t first);
        logic [3:0] pattern, value, word;
        int address;
        string element;
        first = NONE;
        memory.power_up();
        for (int b = 0; b < 2; b++) begin
            pattern = b ? 4'b0101 : 4'b0000;
            for (int e = 0; e < 6; e++) begin
                element = operations[e];
                for (int i = 0; i < 64; i++) begin
                    address = descending[e] ? 63 - i : i;
                    for (int k = 0; k < element.len(); k += 2) begin
                        value = element[k + 1] == "1" ? ~pattern : pattern;
                        if (element[k] == "w") begin
                            memory.write_word(address, value);
                        end else begin
                            word = memory.read_word(address);
                            if (word != value && !first.found) first = detection(b, e, address);
                        end
                    end
                end
            end
        end
    endtask

    task automatic run_engine(output detection_t seen, output logic finished);
        int cycles;
        logic started;
        memory.power_up();
        @(posedge clk);
        start <= 1'b1;
        cycles = 0;
        while (!busy && cycles < START_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        started = busy;
        start <= 1'b0;
        cycles = 0;
        while (busy && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        finished = started && !busy && done;
        seen = {fail, fail_background, fail_element, fail_addr};
    endtask

    task automatic miss(input string name, input string what);
        failures++;
        $display("FAILED %s: %s", name, what);
    endtask

    // A hand-derived detection is given where hand.found is set; NONE leaves the reference alone.
    task automatic run_case(input string name, input logic detectable, input detection_t hand);
        detection_t expected, seen;
        logic finished;
        int failures_before;
        failures_before = failures;
        cases++;
        reference(expected);
        run_engine(seen, finished);

        if (!finished) miss(name, $sformatf("no complete run within %0d cycles of start", CYCLE_LIMIT));
        if (memory.accesses != ACCESSES)
            miss(name, $sformatf("%0d accesses instead of %0d", memory.accesses, ACCESSES));
        if (memory.input_violations != 0)
            miss(name, $sformatf("%0d macro input violations", memory.input_violations));
        if (expected.found != detectable)
            miss(name, $sformatf("reference March C- gives %s", describe(expected)));
        if (hand.found && expected != hand)
            miss(name, $sformatf("reference gives %s, derived by hand %s", describe(expected), describe(hand)));
        if (seen != expected)
            miss(name, $sformatf("engine reports %s, reference %s", describe(seen), describe(expected)));

        if (failures == failures_before) $display("passed %s: %s", name, describe(seen));
        else failed_cases = {failed_cases, " ", name};
        memory.kind = NO_FAULT;
    endtask

    task automatic stuck_at(input string name, input int word, input int bit_index, input logic level,
                            input detection_t hand);
        memory.kind = STUCK_AT;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.value = level;
        run_case(name, 1'b1, hand);
    endtask

    task automatic transition(input string name, input int word, input int bit_index, input logic up,
                              input detection_t hand);
        memory.kind = TRANSITION;
        memory.victim_word = word;
        memory.victim_bit = bit_index;
        memory.rising = up;
        run_case(name, 1'b1, hand);
    endtask

    task automatic coupling(input string name, input kind_t kind, input logic up, input logic level,
                            input int aggressor_word, input int aggressor_bit, input int victim_word,
                            input int victim_bit, input detection_t hand);
        memory.kind = kind;
        memory.rising = up;
        memory.value = level;
        memory.aggressor_word = aggressor_word;
        memory.aggressor_bit = aggressor_bit;
        memory.victim_word = victim_word;
        memory.victim_bit = victim_bit;
        run_case(name, 1'b1, hand);
    endtask

    task automatic decoder(input string name, input int ignored_bit, input detection_t hand);
        memory.kind = DECODER;
        memory.ignored_bit = ignored_bit;
        run_case(name, 1'b1, hand);
    endtask

    task automatic bridge(input string name, input int word, input int first_bit, input int second_bit,
                          input detection_t hand);
        memory.kind = BRIDGE;
        memory.victim_word = word;
        memory.victim_bit = first_bit;
        memory.aggressor_bit = second_bit;
        run_case(name, 1'b1, hand);
    endtask

    initial begin
        operations[0] = "w0";
        operations[1] = "r0w1";
        operations[2] = "r1w0";
        operations[3] = "r0w1";
        operations[4] = "r1w0";
        operations[5] = "r0";
        descending[0] = 1'b0;
        descending[1] = 1'b0;
        descending[2] = 1'b0;
        descending[3] = 1'b1;
        descending[4] = 1'b1;
        descending[5] = 1'b0;

        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;

        run_case("clean_first", 1'b0, NONE);

        // stuck-at: a 0 cell fails the r1 of M2, a 1 cell the r0 of M1
        stuck_at("stuck0_w37_b2", 37, 2, 1'b0, detection(0, 2, 37));
        stuck_at("stuck0_w0_b0", 0, 0, 1'b0, NONE);
        stuck_at("stuck0_w63_b3", 63, 3, 1'b0, NONE);
        stuck_at("stuck1_w21_b0", 21, 0, 1'b1, detection(0, 1, 21));
        stuck_at("stuck1_w0_b1", 0, 1, 1'b1, NONE);
        stuck_at("stuck1_w63_b2", 63, 2, 1'b1, NONE);

        // transition: a blocked rise shows in M2, a blocked fall (w0 of M2) in M3
        transition("rise_w10_b1", 10, 1, 1'b1, detection(0, 2, 10));
        transition("rise_w63_b0", 63, 0, 1'b1, NONE);
        transition("fall_w50_b3", 50, 3, 1'b0, detection(0, 3, 50));
        transition("fall_w0_b2", 0, 2, 1'b0, NONE);

        // idempotent coupling, neighbours on one bit line: victim word 20, aggressor 19 (below) or 21 (above)
        coupling("cfid_rise0_below", COUPLING_IDEMPOTENT, 1'b1, 1'b0, 19, 1, 20, 1, detection(0, 4, 20));
        coupling("cfid_rise0_above", COUPLING_IDEMPOTENT, 1'b1, 1'b0, 21, 1, 20, 1, detection(0, 2, 20));
        coupling("cfid_rise1_below", COUPLING_IDEMPOTENT, 1'b1, 1'b1, 19, 1, 20, 1, detection(0, 1, 20));
        coupling("cfid_rise1_above", COUPLING_IDEMPOTENT, 1'b1, 1'b1, 21, 1, 20, 1, detection(0, 3, 20));
        coupling("cfid_fall0_below", COUPLING_IDEMPOTENT, 1'b0, 1'b0, 19, 1, 20, 1, detection(0, 2, 20));
        coupling("cfid_fall0_above", COUPLING_IDEMPOTENT, 1'b0, 1'b0, 21, 1, 20, 1, detection(0, 4, 20));
        coupling("cfid_fall1_below", COUPLING_IDEMPOTENT, 1'b0, 1'b1, 19, 1, 20, 1, detection(0, 5, 20));
        coupling("cfid_fall1_above", COUPLING_IDEMPOTENT, 1'b0, 1'b1, 21, 1, 20, 1, detection(0, 3, 20));

        // idempotent coupling across bits and far apart: victim word 40 bit 3, aggressor 5 or 60
        coupling("cfid_rise0_below_far", COUPLING_IDEMPOTENT, 1'b1, 1'b0, 5, 0, 40, 3, NONE);
        coupling("cfid_rise0_above_far", COUPLING_IDEMPOTENT, 1'b1, 1'b0, 60, 2, 40, 3, NONE);
        coupling("cfid_rise1_below_far", COUPLING_IDEMPOTENT, 1'b1, 1'b1, 5, 0, 40, 3, NONE);
        coupling("cfid_rise1_above_far", COUPLING_IDEMPOTENT, 1'b1, 1'b1, 60, 2, 40, 3, NONE);
        coupling("cfid_fall0_below_far", COUPLING_IDEMPOTENT, 1'b0, 1'b0, 5, 0, 40, 3, NONE);
        coupling("cfid_fall0_above_far", COUPLING_IDEMPOTENT, 1'b0, 1'b0, 60, 2, 40, 3, NONE);
        coupling("cfid_fall1_below_far", COUPLING_IDEMPOTENT, 1'b0, 1'b1, 5, 0, 40, 3, NONE);
        coupling("cfid_fall1_above_far", COUPLING_IDEMPOTENT, 1'b0, 1'b1, 60, 2, 40, 3, NONE);

        // inversion coupling
        coupling("cfin_rise_below", COUPLING_INVERSION, 1'b1, 1'b0, 19, 1, 20, 1, detection(0, 1, 20));
        coupling("cfin_rise_above", COUPLING_INVERSION, 1'b1, 1'b0, 21, 1, 20, 1, detection(0, 2, 20));
        coupling("cfin_fall_below", COUPLING_INVERSION, 1'b0, 1'b0, 5, 0, 40, 3, detection(0, 2, 40));
        coupling("cfin_fall_above", COUPLING_INVERSION, 1'b0, 1'b0, 60, 2, 40, 3, detection(0, 3, 40));

        // decoder: address 2**k reads the word that M1 has just written at address 0
        decoder("decoder_a0", 0, NONE);
        decoder("decoder_a3", 3, detection(0, 1, 8));
        decoder("decoder_a5", 5, NONE);

        // bridged bits hold equal values under background 0000, so only 0101 shows them
        bridge("bridge_w12_b0_b1", 12, 0, 1, detection(1, 1, 12));
        bridge("bridge_w63_b1_b2", 63, 1, 2, NONE);

        run_case("clean_last", 1'b0, NONE);

        $display("cases = %0d", cases);
        if (failed_cases != "") $display("failed cases:%s", failed_cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
