package lane_pkg;

  // gray order, so each step of training flips one bit across the synchroniser
  typedef enum logic [1:0] {
    ModeZeros   = 2'b00,
    ModePrbs    = 2'b01,
    ModeMarker  = 2'b11,
    ModeMission = 2'b10
  } tx_mode_e;

  parameter logic [15:0] MarkerWord = 16'h00FF;

  // prbs7 state is the last seven bits, bit 0 the newest
  function automatic logic [15:0] prbs7_word(logic [6:0] state);
    logic [6:0]  history;
    logic [15:0] word;
    history = state;
    for (int i = 0; i < 16; i++) begin
      word[i] = history[6] ^ history[5];
      history = {history[5:0], word[i]};
    end
    return word;
  endfunction

  function automatic logic [6:0] prbs7_state(logic [15:0] word);
    logic [6:0] state;
    for (int k = 0; k < 7; k++) begin
      state[k] = word[15-k];
    end
    return state;
  endfunction

  // trim codes are signed magnitude, t5 set for a raised threshold
  function automatic logic signed [5:0] trim_value(logic [5:0] code);
    logic signed [5:0] magnitude;
    magnitude = $signed({1'b0, code[4:0]});
    return code[5] ? magnitude : -magnitude;
  endfunction

  function automatic logic [5:0] trim_code(logic signed [5:0] value);
    logic [4:0] magnitude;
    magnitude = value[5] ? 5'(-value) : value[4:0];
    return {!value[5] && (value != 6'sd0), magnitude};
  endfunction

endpackage
