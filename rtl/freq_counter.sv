// Frequency counter: clk2g cycles between two reference edges 2^k periods apart.
module freq_counter #(
  parameter int MISSING_CYCLES = 2048  // clk2g cycles without a reference edge, about 1 us
) (
  input  logic        clk2g,
  input  logic        rst2g_n,
  input  logic        clk500,
  input  logic        rst500_n,
  input  logic        ref125,
  input  logic        start,         // clk500, taken when ready
  input  logic        long_window,   // k = 8, else k = 5
  input  logic        abort,
  output logic        ready,
  output logic        done,          // one clk500 cycle, count valid
  output logic [15:0] count,
  output logic        ref_present
);

  // REFERENCE EDGES (clk2g)
  logic ref_seen;
  logic ref_late;
  logic ref_edge;

  synchroniser u_ref (.clk(clk2g), .rst_n(rst2g_n), .d(ref125), .q(ref_seen));

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) ref_late <= 1'b0;
    else ref_late <= ref_seen;
  end

  assign ref_edge = ref_seen & ~ref_late;

  // MISSING REFERENCE (clk2g)
  logic [11:0] quiet_cycles;
  logic        ref_alive;

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) quiet_cycles <= '0;
    else if (ref_edge) quiet_cycles <= '0;
    else if (quiet_cycles != MISSING_CYCLES[11:0]) quiet_cycles <= quiet_cycles + 12'd1;
  end

  assign ref_alive = (quiet_cycles != MISSING_CYCLES[11:0]);

  synchroniser #(.RESET_VALUE(1'b1)) u_present (
    .clk(clk500), .rst_n(rst500_n), .d(ref_alive), .q(ref_present)
  );

  // HANDSHAKE SIGNALS
  logic request;        // clk500
  logic long_request;   // clk500, steady while request is high
  logic request_seen;
  logic acknowledge;    // clk2g
  logic acknowledge_seen;

  synchroniser u_request (.clk(clk2g), .rst_n(rst2g_n), .d(request), .q(request_seen));
  synchroniser u_acknowledge (.clk(clk500), .rst_n(rst500_n), .d(acknowledge), .q(acknowledge_seen));

  // COUNTING (clk2g)
  // The window opens and closes on synchronised edges, so both ends carry the same
  // synchroniser delay and the reading is within one clk2g cycle of the true count.
  typedef enum logic [1:0] {COUNT_IDLE, COUNT_ARMED, COUNT_RUN, COUNT_DONE} count_state_t;

  count_state_t count_state;
  logic         window_long;   // latched at the request
  logic [15:0]  cycles;
  logic [8:0]   edges;
  logic [15:0]  result;        // held while acknowledge is high
  logic [8:0]   edges_last;

  assign edges_last = window_long ? 9'd255 : 9'd31;

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      count_state <= COUNT_IDLE;
      window_long <= 1'b0;
      cycles <= '0;
      edges <= '0;
      result <= '0;
      acknowledge <= 1'b0;
    end else if (!request_seen) begin
      count_state <= COUNT_IDLE;
      acknowledge <= 1'b0;
    end else begin
      case (count_state)
        COUNT_IDLE: begin
          window_long <= long_request;
          count_state <= COUNT_ARMED;
        end
        COUNT_ARMED: begin
          if (ref_edge) begin
            cycles <= 16'd1;
            edges <= '0;
            count_state <= COUNT_RUN;
          end
        end
        COUNT_RUN: begin
          if (ref_edge && edges == edges_last) begin
            result <= cycles;
            acknowledge <= 1'b1;
            count_state <= COUNT_DONE;
          end else begin
            if (ref_edge) edges <= edges + 9'd1;
            if (cycles != 16'hFFFF) cycles <= cycles + 16'd1;
          end
        end
        default: ;
      endcase
    end
  end

  // REQUEST SIDE (clk500)
  // After a request drops, the acknowledge must read low for four cycles in a row before the
  // next request, because a window may close just as an abort goes out.
  typedef enum logic [1:0] {REQUEST_IDLE, REQUEST_WAIT, REQUEST_DRAIN} request_state_t;

  request_state_t request_state;
  logic [1:0]     drain_cycles;

  assign ready = (request_state == REQUEST_IDLE);

  always_ff @(posedge clk500 or negedge rst500_n) begin
    if (!rst500_n) begin
      request_state <= REQUEST_IDLE;
      request <= 1'b0;
      long_request <= 1'b0;
      drain_cycles <= '0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      case (request_state)
        REQUEST_IDLE: begin
          if (start) begin
            long_request <= long_window;
            request <= 1'b1;
            request_state <= REQUEST_WAIT;
          end
        end
        REQUEST_WAIT: begin
          if (abort) begin
            request <= 1'b0;
            drain_cycles <= '0;
            request_state <= REQUEST_DRAIN;
          end else if (acknowledge_seen) begin
            count <= result;
            done <= 1'b1;
            request <= 1'b0;
            drain_cycles <= '0;
            request_state <= REQUEST_DRAIN;
          end
        end
        default: begin
          if (acknowledge_seen) drain_cycles <= '0;
          else if (drain_cycles == 2'd3) request_state <= REQUEST_IDLE;
          else drain_cycles <= drain_cycles + 2'd1;
        end
      endcase
    end
  end

endmodule
