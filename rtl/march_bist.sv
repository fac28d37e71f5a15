// Every flop of the engine works on the falling edge of clk. The macro samples cs, we, addr and din at the
// rising edge half a cycle later, and dout of a read is compared at the falling edge after that edge.
module march_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [2:0] fail_element,
    output logic [5:0] fail_addr,
    output logic       fail_background,
    output logic       cs,
    output logic       we,
    output logic [5:0] addr,
    output logic [3:0] din,
    input  logic [3:0] dout
);

    localparam logic [2:0] M0 = 3'd0;
    localparam logic [2:0] M2 = 3'd2;
    localparam logic [2:0] M3 = 3'd3;
    localparam logic [2:0] M4 = 3'd4;
    localparam logic [2:0] M5 = 3'd5;
    localparam logic [3:0] BACKGROUND = 4'b0101;

    function automatic logic descends(input logic [2:0] index);
        return index == M3 || index == M4;
    endfunction

    logic       start_seen;

    // march position of the next access
    logic       running;
    logic       finishing;
    logic       background;
    logic [2:0] element;
    logic [5:0] word;
    logic       second;

    // read launched at the previous falling edge
    logic       check;
    logic [3:0] expected;
    logic [2:0] check_element;
    logic [5:0] check_addr;
    logic       check_background;

    logic [3:0] pattern;
    logic       writing;
    logic [3:0] data;
    logic       two_accesses;
    logic       last_word;
    logic [2:0] next_element;

    assign pattern = background ? BACKGROUND : 4'b0000;
    assign writing = element == M0 || second;
    // M2 and M4 begin with r1
    assign data = pattern ^ {4{(element == M2 || element == M4) ^ second}};
    assign two_accesses = element != M0 && element != M5;
    assign last_word = descends(element) ? word == 6'd0 : word == 6'd63;
    assign next_element = element == M5 ? M0 : element + 3'd1;
    assign busy = running || finishing;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            running <= 1'b0;
            finishing <= 1'b0;
            background <= 1'b0;
            element <= M0;
            word <= 6'd0;
            second <= 1'b0;
            check <= 1'b0;
            expected <= 4'b0000;
            check_element <= M0;
            check_addr <= 6'd0;
            check_background <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_element <= M0;
            fail_addr <= 6'd0;
            fail_background <= 1'b0;
            cs <= 1'b0;
            we <= 1'b0;
            addr <= 6'd0;
            din <= 4'b0000;
        end else begin
            start_seen <= start;

            // compare
            if (check && !fail && dout != expected) begin
                fail <= 1'b1;
                fail_element <= check_element;
                fail_addr <= check_addr;
                fail_background <= check_background;
            end
            check <= 1'b0;

            // launch
            if (running) begin
                cs <= 1'b1;
                we <= writing;
                addr <= word;
                din <= writing ? data : 4'b0000;
                check <= !writing;
                expected <= data;
                check_element <= element;
                check_addr <= word;
                check_background <= background;
            end else begin
                cs <= 1'b0;
                we <= 1'b0;
                addr <= 6'd0;
                din <= 4'b0000;
            end

            // advance
            if (running) begin
                if (two_accesses && !second) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (!last_word) begin
                        word <= descends(element) ? word - 6'd1 : word + 6'd1;
                    end else if (element == M5 && background) begin
                        running <= 1'b0;
                        finishing <= 1'b1;
                    end else begin
                        element <= next_element;
                        word <= descends(next_element) ? 6'd63 : 6'd0;
                        if (element == M5) background <= 1'b1;
                    end
                end
            end else if (finishing) begin
                finishing <= 1'b0;
                done <= 1'b1;
            end else if (start_seen) begin
                running <= 1'b1;
                background <= 1'b0;
                element <= M0;
                word <= 6'd0;
                second <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
                fail_element <= M0;
                fail_addr <= 6'd0;
                fail_background <= 1'b0;
            end
        end
    end

endmodule
