// ustboost register-file controller
`timescale 1ns/1ps

module ustboost_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        access_write,
  input  logic        access_read,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  output logic        read_valid,
  input  logic        config_write,
  input  logic [1:0]  config_mode,
  input  logic [1:0]  config_t1,
  input  logic [2:0]  config_t2,
  output logic        slice_we,
  output logic        slice_re,
  output logic [15:0] slice_sel,
  output logic [15:0] slice_d,
  output logic        slice_boost_en,
  output logic        slice_sic_en,
  output logic [1:0]  slice_t1,
  output logic [2:0]  slice_t2,
  input  logic [15:0] slice_q
);

  logic [1:0] reset_sync;
  logic       ready;
  logic       read_pending;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ready = reset_sync[1];

  // Launch each access one cycle ahead of the slice's latching edge
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      slice_we  <= 1'b0;
      slice_re  <= 1'b0;
      slice_sel <= '0;
      slice_d   <= '0;
    end else begin
      slice_we  <= access_write;
      slice_re  <= access_read && !access_write;
      slice_sel <= (access_write || access_read) ? 16'b1 << address : '0;
      slice_d   <= access_write ? write_data : '0;
    end
  end

  // Track reads in flight
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      read_pending <= 1'b0;
      read_valid   <= 1'b0;
    end else begin
      read_pending <= slice_re;
      read_valid   <= read_pending;
    end
  end

  // Capture the read data
  // Q is sampled at every edge with no enable, because an enable mux does not fit the slow corner's
  // setup reserve. The slice holds Q from the falling edge of a read until the next read's RWL rises,
  // which no edge falls inside, so after the first read read_data changes only at the edge after each
  // read. Before it, read_data shows the level at which the slice's Q latches came up.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) read_data <= '0;
    else        read_data <= slice_q;
  end

  // Load the mode and code register
  // Reset to collapse-only mode because it keeps WWL within its limit at every supply.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      slice_boost_en <= 1'b0;
      slice_sic_en   <= 1'b1;
      slice_t1       <= 2'd1;
      slice_t2       <= 3'd3;
    end else if (config_write) begin
      slice_boost_en <= config_mode == 2'b10;
      slice_sic_en   <= config_mode != 2'b00;
      slice_t1       <= config_t1;
      slice_t2       <= config_t2;
    end
  end

endmodule
