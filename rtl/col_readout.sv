`timescale 1ns/1ps

// Data-driven readout of the column. The lowest-numbered pixel with FLAG high is selected, its word is taken from
// the bus on the next edge with the pixel's address, and the pixel is cleared; the 27 bits then leave at SOUT, most
// significant first, with DVALID high over them. While READ_CODES is high the foot reads the pixels' trim codes in
// turn from pixel 0 instead, and hit words wait; a new selection starts as the last bit of the word before leaves.

module col_readout (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        READ_CODES,
  input  logic [15:0] FLAG,
  input  logic [22:0] DATA,
  output logic [15:0] SEL,
  output logic        CLEAR,
  output logic        PIXEL_READ_CODES,
  output logic        SOUT,
  output logic        DVALID
);

  localparam int WORD_BITS = 27;

  typedef enum logic [1:0] {IDLE, SELECT, TAKE} state_t;

  state_t      state;
  logic [1:0]  codes_sync;
  logic        codes_mode;
  logic        reading_code;
  logic [3:0]  code_index;
  logic [3:0]  first_flag;
  logic [3:0]  address;
  logic        start;
  logic [26:0] shift;
  logic [4:0]  bits_left;
  logic [4:0]  next_bits_left;
  logic [22:0] taken_word;

  // READ_CODES synchroniser
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) codes_sync <= '0;
    else        codes_sync <= {codes_sync[0], READ_CODES};

  assign codes_mode = codes_sync[1];

  // Priority
  always_comb begin
    first_flag = '0;
    for (int k = 15; k >= 0; k--)
      if (FLAG[k]) first_flag = 4'(k);
  end

  // A word is taken two edges after its start, so a start with two bits or fewer left lands on the shifter's end.
  assign start = state == IDLE && bits_left <= 5'd2 && (codes_mode || FLAG != '0);

  // Selection and clear
  // CLEAR rises and falls only while SEL is steady, and a new SEL rises one edge after CLEAR fell, so no pixel
  // sees SEL and CLEAR high together unless it is the one being cleared.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state        <= IDLE;
      SEL          <= '0;
      CLEAR        <= 1'b0;
      reading_code <= 1'b0;
      code_index   <= '0;
      address      <= '0;
    end else
      case (state)
        IDLE: begin
          if (!codes_mode)
            code_index <= '0;
          if (start) begin
            state        <= SELECT;
            reading_code <= codes_mode;
            address      <= codes_mode ? code_index : first_flag;
            SEL          <= 16'd1 << (codes_mode ? code_index : first_flag);
            if (codes_mode)
              code_index <= code_index + 1'b1;
          end
        end
        SELECT: begin
          state <= TAKE;
          CLEAR <= !reading_code;
        end
        default: begin
          state <= IDLE;
          SEL   <= '0;
          CLEAR <= 1'b0;
        end
      endcase

  assign PIXEL_READ_CODES = reading_code;

  // Shifter
  assign taken_word     = reading_code ? {18'd0, DATA[4:0]} : DATA;
  assign next_bits_left = state == SELECT ? 5'(WORD_BITS) : bits_left - 5'(bits_left != 0);

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      shift     <= '0;
      bits_left <= '0;
      DVALID    <= 1'b0;
    end else begin
      if (state == SELECT)
        shift <= {address, taken_word};
      else
        shift <= shift << 1;
      bits_left <= next_bits_left;
      DVALID    <= next_bits_left != 0;
    end

  assign SOUT = shift[26];

endmodule
