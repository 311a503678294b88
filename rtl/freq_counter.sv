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
  // The edge is registered, so both ends of a window see the same extra cycle.
  logic ref_seen;
  logic ref_late;
  logic ref_edge;

  synchroniser u_ref (.clk(clk2g), .rst_n(rst2g_n), .d(ref125), .q(ref_seen));

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      ref_late <= 1'b0;
      ref_edge <= 1'b0;
    end else begin
      ref_late <= ref_seen;
      ref_edge <= ref_seen & ~ref_late;
    end
  end

  // MISSING REFERENCE (clk2g)
  // The count is compared a cycle late and its carries trail by up to two more, which moves
  // the end of about 1 us by a few cycles.
  logic [11:0] quiet_cycles;
  logic        quiet_overflow;
  logic        ref_alive;

  carry_counter #(.WIDTH(12)) u_quiet (
    .clk(clk2g), .rst_n(rst2g_n), .clear(ref_edge), .increment(ref_alive),
    .count(quiet_cycles), .overflow(quiet_overflow)
  );

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) ref_alive <= 1'b1;
    else ref_alive <= (quiet_cycles < MISSING_CYCLES[11:0]);
  end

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
  // synchroniser delay and the reading is within one clk2g cycle of the true count. The
  // counters carry between segments a cycle late, so the result is taken once they settle.
  typedef enum logic [2:0] {COUNT_IDLE, COUNT_ARMED, COUNT_RUN, COUNT_SETTLE, COUNT_DONE}
    count_state_t;

  localparam int SETTLE_CYCLES = 5;

  count_state_t count_state;
  logic         window_long;   // latched at the request
  logic         counting;
  logic [15:0]  cycles;
  logic         cycles_overflow;
  logic [8:0]   edges;
  logic         edges_overflow;
  logic         edges_done;    // edges is at the window's last edge
  logic [2:0]   settle_cycles;
  logic [15:0]  result;        // held while acknowledge is high
  logic [8:0]   edges_last;

  assign edges_last = window_long ? 9'd255 : 9'd31;
  assign counting = (count_state == COUNT_RUN);

  // The window's first cycle counts as one, as does the cycle of its last edge. Both counters
  // are cleared while armed, before any read, so they have no reset.
  carry_counter #(.WIDTH(16), .RESET(1'b0)) u_cycles (
    .clk(clk2g), .rst_n(rst2g_n), .clear(count_state == COUNT_ARMED), .increment(counting),
    .count(cycles), .overflow(cycles_overflow)
  );

  carry_counter #(.WIDTH(9), .RESET(1'b0)) u_edges (
    .clk(clk2g), .rst_n(rst2g_n), .clear(count_state == COUNT_ARMED),
    .increment(counting & ref_edge), .count(edges), .overflow(edges_overflow)
  );

  // Reference edges are about 16 cycles apart, so the flag is exact by the next one.
  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) edges_done <= 1'b0;
    else edges_done <= counting && (edges == edges_last);
  end

  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      count_state <= COUNT_IDLE;
      acknowledge <= 1'b0;
    end else if (!request_seen) begin
      count_state <= COUNT_IDLE;
      acknowledge <= 1'b0;
    end else begin
      case (count_state)
        COUNT_IDLE: count_state <= COUNT_ARMED;
        COUNT_ARMED: if (ref_edge) count_state <= COUNT_RUN;
        COUNT_RUN: if (ref_edge && edges_done) count_state <= COUNT_SETTLE;
        COUNT_SETTLE: begin
          if (settle_cycles == 3'(SETTLE_CYCLES - 1)) begin
            acknowledge <= 1'b1;
            count_state <= COUNT_DONE;
          end
        end
        default: ;
      endcase
    end
  end

  // The window length, settle count and result are written in the states before the ones
  // that read them, so they have no reset.
  always_ff @(posedge clk2g) begin
    if (request_seen) begin
      case (count_state)
        COUNT_IDLE: window_long <= long_request;
        COUNT_RUN: settle_cycles <= '0;
        COUNT_SETTLE: begin
          settle_cycles <= settle_cycles + 3'd1;
          if (settle_cycles == 3'(SETTLE_CYCLES - 1)) result <= cycles_overflow ? 16'hFFFF : cycles;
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
