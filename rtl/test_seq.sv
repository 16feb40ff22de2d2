// Test-mode sequencer

module test_seq (
    input  logic       PH2,
    input  logic       EN,
    input  logic       TEST,
    output logic       HOLD,
    output logic [6:1] F
);

    localparam int WaitPeriods = 32;
    localparam int Conversions = 2;
    localparam int HoldPeriods = 20;

    typedef enum logic [1:0] {
        WAIT    = 2'd0,
        CONVERT = 2'd1,
        HOLDING = 2'd2,
        DONE    = 2'd3
    } mode_t;

    logic [1:0] enable_sync;
    logic [1:0] test_sync;
    logic       reset;
    mode_t      mode;
    logic [4:0] count;

    // Synchronise EN and TEST
    always_ff @(posedge PH2) begin
        enable_sync <= {enable_sync[0], EN};
        test_sync   <= {test_sync[0], TEST};
    end

    // Clear on either synchronised input low. The clear is synchronous on
    // purpose, so HOLD can only fall on a PH2 rise and the internal phases
    // never overlap. Clearing on TEST low also recovers flops that power up
    // at random while EN is tied high.
    assign reset = !enable_sync[1] || !test_sync[1];

    // Step through the codes
    always_ff @(posedge PH2) begin
        if (reset) begin
            mode  <= WAIT;
            count <= '0;
            HOLD  <= 1'b0;
            F     <= '0;
        end else begin
            case (mode)
                WAIT: begin
                    if (count == WaitPeriods - 1) begin
                        mode  <= CONVERT;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CONVERT: begin
                    if (count == Conversions - 1) begin
                        mode  <= HOLDING;
                        count <= '0;
                        HOLD  <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Release HOLD after its periods, then move F one period
                // later, so the last held amplify phase keeps its own code.
                HOLDING: begin
                    if (count == HoldPeriods - 1) begin
                        HOLD  <= 1'b0;
                        count <= count + 1'b1;
                    end else if (count == HoldPeriods) begin
                        count <= '0;
                        if (F[6]) begin
                            mode <= DONE;
                        end else begin
                            mode <= CONVERT;
                            F    <= {F[5:1], 1'b1};
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    HOLD <= 1'b0;
                end
            endcase
        end
    end

endmodule
