module lane_align import lane_pkg::*; #(
  parameter int unsigned MatchWords = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic        start_i,
  input  logic        mission_i,
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  output logic        aligned_o,
  output logic [15:0] rx_word_o,
  output logic        rx_valid_o
);

  localparam int unsigned MatchWidth = $clog2(MatchWords + 1);

  logic [15:0]           previous_q, previous_d;
  logic [31:0]           stream;
  logic [15:0]           hits, hits_q, hits_d;
  logic                  hits_valid_q, hits_valid_d;
  logic                  hit;
  logic [3:0]            hit_rotation;
  logic [15:0]           aligned_word;

  logic                  aligned_q, aligned_d;
  logic [3:0]            rotation_q, rotation_d;
  logic [3:0]            candidate_q, candidate_d;
  logic [MatchWidth-1:0] match_count_q, match_count_d, match_count;
  logic                  loaded_q, loaded_d;
  logic                  started_q, started_d;
  logic [15:0]           rx_word_q, rx_word_d;
  logic                  rx_valid_q, rx_valid_d;

  // rotation r takes bits r..r+15 of the last two words, the older word in the low half
  assign stream = {word_i, previous_q};

  always_comb begin
    for (int r = 0; r < 16; r++) begin
      hits[r] = (stream[r +: 16] == MarkerWord);
    end
  end

  // search
  // the hits of a word are registered at its strobe and counted a cycle later
  always_comb begin
    hit_rotation = '0;
    for (int r = 15; r >= 0; r--) begin
      if (hits_q[r]) begin
        hit_rotation = 4'(r);
      end
    end
    hit = |hits_q;

    if (!hit) begin
      match_count = '0;
    end else if (hit_rotation == candidate_q && match_count_q != '0) begin
      match_count = match_count_q + MatchWidth'(1);
    end else begin
      match_count = MatchWidth'(1);
    end
  end

  assign aligned_word = 16'(stream >> rotation_q);

  // the marker must repeat at the same rotation for MatchWords words, which
  // prbs7 cannot do since it never holds eight ones in a row
  always_comb begin
    previous_d    = previous_q;
    hits_d        = hits_q;
    hits_valid_d  = word_valid_i && run_i && !start_i;
    aligned_d     = aligned_q;
    rotation_d    = rotation_q;
    candidate_d   = candidate_q;
    match_count_d = match_count_q;

    if (word_valid_i) begin
      previous_d = word_i;
      hits_d     = hits;
    end

    if (run_i && start_i) begin
      aligned_d     = 1'b0;
      match_count_d = '0;
    end else if (run_i && hits_valid_q && !aligned_q) begin
      candidate_d   = hit_rotation;
      match_count_d = match_count;
      if (match_count >= MatchWidth'(MatchWords)) begin
        aligned_d  = 1'b1;
        rotation_d = hit_rotation;
      end
    end
  end

  // mission words
  // rx_valid_o is a one-cycle strobe per word in the second cycle of rx_word_o, and it
  // starts at the first word that is not the marker, because markers still in flight
  // arrive after mission mode begins
  always_comb begin
    loaded_d   = mission_i && word_valid_i;
    started_d  = started_q;
    rx_word_d  = rx_word_q;
    rx_valid_d = 1'b0;

    if (mission_i && word_valid_i) begin
      rx_word_d = aligned_word;
    end
    if (!mission_i) begin
      started_d = 1'b0;
    end else if (loaded_q && (started_q || rx_word_q != MarkerWord)) begin
      started_d  = 1'b1;
      rx_valid_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q    <= '0;
      hits_q        <= '0;
      hits_valid_q  <= 1'b0;
      aligned_q     <= 1'b0;
      rotation_q    <= '0;
      candidate_q   <= '0;
      match_count_q <= '0;
      loaded_q      <= 1'b0;
      started_q     <= 1'b0;
      rx_word_q     <= '0;
      rx_valid_q    <= 1'b0;
    end else begin
      previous_q    <= previous_d;
      hits_q        <= hits_d;
      hits_valid_q  <= hits_valid_d;
      aligned_q     <= aligned_d;
      rotation_q    <= rotation_d;
      candidate_q   <= candidate_d;
      match_count_q <= match_count_d;
      loaded_q      <= loaded_d;
      started_q     <= started_d;
      rx_word_q     <= rx_word_d;
      rx_valid_q    <= rx_valid_d;
    end
  end

  assign aligned_o  = aligned_q;
  assign rx_word_o  = rx_word_q;
  assign rx_valid_o = rx_valid_q;

endmodule
