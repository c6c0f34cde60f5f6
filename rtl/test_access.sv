// Serial test port of the bias reference. In normal mode the last 16 bits of
// test_data are compared with a key, and a match enters test mode. In test mode
// every 8 bits form a frame {op, value} that loads a shadow trim code, releases
// it, or leaves test mode, and the trim code follows the shadow register while
// override is set.
module test_access (
    input  logic       test_clock,
    input  logic       reset_n,
    input  logic       test_data,
    input  logic [4:0] trim,
    output logic [4:0] trim_code,
    output logic       test_mode
);

    localparam logic [15:0] KEY = 16'hA5C3;

    localparam logic [2:0] OP_LOAD    = 3'b101;
    localparam logic [2:0] OP_RELEASE = 3'b110;
    localparam logic [2:0] OP_EXIT    = 3'b111;

    logic [1:0]  reset_sync;
    logic        reset_sync_n;
    logic [15:0] window;
    logic [15:0] window_next;
    logic [2:0]  bit_count;
    logic        override;
    logic [4:0]  shadow;

    // Reset synchroniser
    always_ff @(posedge test_clock or negedge reset_n) begin
        if (!reset_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_sync_n = reset_sync[1];

    // Key window and frames
    assign window_next = {window[14:0], test_data};

    // The window is cleared on entry and on exit, so that the tail of an exit
    // frame can never complete the key again. In test mode its low byte holds
    // the frame being received.
    always_ff @(posedge test_clock or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            window    <= '0;
            bit_count <= '0;
            test_mode <= 1'b0;
            override  <= 1'b0;
            shadow    <= '0;
        end else if (!test_mode) begin
            if (window_next == KEY) begin
                window    <= '0;
                bit_count <= '0;
                test_mode <= 1'b1;
            end else begin
                window <= window_next;
            end
        end else begin
            window    <= window_next;
            bit_count <= bit_count + 3'd1;

            if (bit_count == 3'd7) begin
                case (window_next[7:5])
                    OP_LOAD: begin
                        shadow   <= window_next[4:0];
                        override <= 1'b1;
                    end
                    OP_RELEASE: begin
                        override <= 1'b0;
                    end
                    OP_EXIT: begin
                        window    <= '0;
                        test_mode <= 1'b0;
                        override  <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign trim_code = override ? shadow : trim;

endmodule
