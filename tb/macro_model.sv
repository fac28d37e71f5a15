`timescale 1ns / 1ps

package macro_faults;
    typedef enum int {
        NO_FAULT,
        STUCK_AT,
        TRANSITION,
        COUPLING_IDEMPOTENT,
        COUPLING_INVERSION,
        DECODER,
        BRIDGE
    } kind_t;
endpackage

// Behavioural Girb macro with one injectable fault. The victim cell is (victim_word, victim_bit). A transition
// fault blocks the victim's rising (rising = 1) or falling transition. A coupling fault fires on that transition
// of the aggressor cell and forces the victim to value (idempotent) or inverts it. DECODER drops address bit
// ignored_bit, so both addresses reach the word with that bit clear. BRIDGE reads victim_bit and aggressor_bit
// of victim_word as their AND.
module macro_model #(
    parameter real ACCESS_NS = 5.9,
    parameter real INVALID_NS = 1.0,
    parameter real SETUP_NS = 2.0
) (
    input  logic       clk,
    input  logic       cs,
    input  logic       we,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    output logic [3:0] dout
);
    import macro_faults::*;

    kind_t kind = NO_FAULT;
    int victim_word = 0;
    int victim_bit = 0;
    int aggressor_word = 0;
    int aggressor_bit = 0;
    int ignored_bit = 0;
    logic value = 1'b0;
    logic rising = 1'b1;

    logic [3:0] cells[64];
    int accesses = 0;
    int input_violations = 0;
    realtime last_change = -100.0;
    realtime last_rise = -100.0;

    function automatic int decoded(input logic [5:0] address);
        if (kind == DECODER) return address & ~(6'd1 << ignored_bit);
        return address;
    endfunction

    // power-up contents: every cell at 0
    task automatic power_up();
        for (int w = 0; w < 64; w++) cells[w] = 4'b0000;
        accesses = 0;
        input_violations = 0;
    endtask

    function automatic logic [3:0] read_word(input logic [5:0] address);
        int w;
        logic [3:0] word;
        w = decoded(address);
        word = cells[w];
        if (kind == STUCK_AT && w == victim_word) word[victim_bit] = value;
        if (kind == BRIDGE && w == victim_word) begin
            word[victim_bit] = cells[w][victim_bit] & cells[w][aggressor_bit];
            word[aggressor_bit] = word[victim_bit];
        end
        return word;
    endfunction

    task automatic write_word(input logic [5:0] address, input logic [3:0] data);
        int w;
        logic [3:0] previous, stored;
        w = decoded(address);
        previous = cells[w];
        stored = data;
        if (w == victim_word) begin
            if (kind == STUCK_AT) stored[victim_bit] = value;
            if (kind == TRANSITION && previous[victim_bit] == !rising && data[victim_bit] == rising)
                stored[victim_bit] = previous[victim_bit];
        end
        cells[w] = stored;
        if ((kind == COUPLING_IDEMPOTENT || kind == COUPLING_INVERSION) && w == aggressor_word
                && previous[aggressor_bit] != stored[aggressor_bit] && stored[aggressor_bit] == rising) begin
            if (kind == COUPLING_IDEMPOTENT) cells[victim_word][victim_bit] = value;
            else cells[victim_word][victim_bit] = !cells[victim_word][victim_bit];
        end
    endtask

    // port timing
    always @(cs or we or addr or din) begin
        last_change = $realtime;
        if (last_change == last_rise) input_violations++;
    end

    // Drive the inverse of the word until the access time, so that a compare made too early fails.
    always @(posedge clk) begin
        logic [3:0] word;
        last_rise = $realtime;
        if ($realtime - last_change < SETUP_NS) input_violations++;
        if (cs === 1'b1) begin
            accesses++;
            if ($isunknown(we) || $isunknown(addr) || (we && $isunknown(din))) begin
                input_violations++;
            end else if (we) begin
                write_word(addr, din);
            end else begin
                word = read_word(addr);
                dout <= #(INVALID_NS) ~word;
                dout <= #(ACCESS_NS) word;
            end
        end else if (cs !== 1'b0) begin
            input_violations++;
        end
    end

endmodule
