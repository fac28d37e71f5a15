`timescale 1ns / 1ps

module march_bist_reset_tb;
    localparam real PERIOD_NS = 20.0;
    localparam int HELD_SAMPLES = 12;
    localparam int RELEASED_SAMPLES = 32;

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

    logic [24:0] outputs;
    logic [24:0] unknown = '0;
    string names[25];

    assign outputs = {busy, done, fail, fail_element, fail_addr, fail_background, cs, we, addr, din};

    task automatic sample();
        for (int i = 0; i < 25; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    task automatic name_bus(input string bus, input int low, input int width);
        for (int i = 0; i < width; i++) names[low + i] = $sformatf("%s[%0d]", bus, i);
    endtask

    initial begin
        int count;
        name_bus("din", 0, 4);
        name_bus("addr", 4, 6);
        names[10] = "we";
        names[11] = "cs";
        names[12] = "fail_background";
        name_bus("fail_addr", 13, 6);
        name_bus("fail_element", 19, 3);
        names[22] = "fail";
        names[23] = "done";
        names[24] = "busy";

        // reset held for three cycles and released between edges, with a sample every quarter period
        #1 rst_n = 1'b0;
        repeat (HELD_SAMPLES) begin
            #(PERIOD_NS / 4);
            sample();
        end
        #1 rst_n = 1'b1;
        repeat (RELEASED_SAMPLES) begin
            #(PERIOD_NS / 4);
            sample();
        end

        count = 0;
        for (int i = 0; i < 25; i++) begin
            if (unknown[i]) begin
                count++;
                $display("unknown after reset: %s", names[i]);
            end
        end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
