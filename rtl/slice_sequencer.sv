// The sequencer runs on module 0's VDDL and starts the slice's four domains through the modules'
// EN pins. Once EN is high, every RDY high and every US low, MODE 0 enables domain 0 and then each
// later domain 8 cycles after the previous one's PG, and MODE 1 enables all four together.
// A PG still low 127 cycles after its enable, or any TRIPPED, raises FAULT and stops the sequence
// with the enabled domains left on. EN low disables every domain and clears the sequencer at once,
// without a clock.
module slice_sequencer (
    input  logic       CLK,
    input  logic       EN,
    input  logic       MODE,
    input  logic [3:0] RDY,
    input  logic [3:0] US,
    input  logic [3:0] PG,
    input  logic [3:0] TRIPPED,
    output logic [3:0] DOMAIN_EN,
    output logic       DONE,
    output logic       FAULT
);

    // Counts are referred to the PG pins. The synchronisers delay every flag by two edges, so
    // the timeout acts two edges after the sample taken at the 127th edge after the enable, and
    // the step waits five edges once PG is seen, which puts the next domain on the 8th edge
    // after PG rose.
    localparam int SYNC_EDGES = 2;
    localparam int STEP_EDGES = 8;
    localparam int TIMEOUT_EDGES = 127;

    typedef enum logic [2:0] {
        IDLE,
        WAIT_GOOD,
        STEP,
        COMPLETE,
        STOPPED
    } phase_t;

    logic       enable_meta, enable_sync;
    logic [3:0] ready_meta, ready_sync;
    logic [3:0] under_meta, under_sync;
    logic [3:0] good_meta, good_sync;
    logic [3:0] tripped_meta, tripped_sync;

    phase_t     phase;
    logic       all_at_once;
    logic [1:0] domain;
    logic [7:0] count;
    logic [7:0] elapsed;
    logic       timed_out;
    logic       clear_to_start;
    logic       domain_good;
    logic       any_tripped;

    // Release of EN
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // Flag synchronisers
    // RDY, US, PG and TRIPPED come from the other modules' VDDL domains.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            ready_meta <= 4'b0000;
            ready_sync <= 4'b0000;
            under_meta <= 4'b0000;
            under_sync <= 4'b0000;
            good_meta <= 4'b0000;
            good_sync <= 4'b0000;
            tripped_meta <= 4'b0000;
            tripped_sync <= 4'b0000;
        end else begin
            ready_meta <= RDY;
            ready_sync <= ready_meta;
            under_meta <= US;
            under_sync <= under_meta;
            good_meta <= PG;
            good_sync <= good_meta;
            tripped_meta <= TRIPPED;
            tripped_sync <= tripped_meta;
        end
    end

    assign clear_to_start = (&ready_sync) & ~(|under_sync);
    assign domain_good = all_at_once ? &good_sync : good_sync[domain];
    assign any_tripped = |tripped_sync;
    assign elapsed = count + 8'd1;

    // Sequence
    // MODE is read once, on the edge that enables the first domain.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            phase <= IDLE;
            all_at_once <= 1'b0;
            domain <= 2'd0;
            count <= 8'd0;
            DOMAIN_EN <= 4'b0000;
            DONE <= 1'b0;
            timed_out <= 1'b0;
        end else if (enable_sync) begin
            case (phase)
                IDLE: begin
                    if (clear_to_start) begin
                        all_at_once <= MODE;
                        DOMAIN_EN <= MODE ? 4'b1111 : 4'b0001;
                        count <= 8'd0;
                        phase <= WAIT_GOOD;
                    end
                end

                WAIT_GOOD: begin
                    if (any_tripped) begin
                        phase <= STOPPED;
                    end else if (domain_good) begin
                        if (all_at_once || domain == 2'd3) begin
                            DONE <= 1'b1;
                            phase <= COMPLETE;
                        end else begin
                            count <= 8'(SYNC_EDGES + 1);
                            phase <= STEP;
                        end
                    end else if (elapsed == 8'(TIMEOUT_EDGES + SYNC_EDGES)) begin
                        timed_out <= 1'b1;
                        phase <= STOPPED;
                    end else begin
                        count <= elapsed;
                    end
                end

                STEP: begin
                    if (any_tripped) begin
                        phase <= STOPPED;
                    end else if (elapsed == 8'(STEP_EDGES)) begin
                        DOMAIN_EN <= DOMAIN_EN | (4'b0010 << domain);
                        domain <= domain + 2'd1;
                        count <= 8'd0;
                        phase <= WAIT_GOOD;
                    end else begin
                        count <= elapsed;
                    end
                end

                default: ;
            endcase
        end
    end

    // Outputs
    // A tripped module has latched itself off, so its EN is left as it is.
    assign FAULT = timed_out | any_tripped;

endmodule
