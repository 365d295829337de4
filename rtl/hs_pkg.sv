// Shared constants of the Haskew link logic
package hs_pkg;

  localparam int NumLanes = 16;

  // Neither word repeats under any rotation, so exactly one bit offset matches
  localparam logic [15:0] AlignWord = 16'h0F35;
  localparam logic [15:0] MarkerWord = 16'hB2C6;

  typedef enum logic [2:0] {
    SelPrbs,
    SelAlign,
    SelMarker,
    SelData,
    SelHold
  } tx_sel_e;

  typedef enum logic [3:0] {
    RxOffSt     = 4'd0,
    RxWaitSt    = 4'd1,
    RxTrainSt   = 4'd2,
    RxAlignSt   = 4'd3,
    RxMarkerSt  = 4'd4,
    RxAlignedSt = 4'd5,
    RxDataSt    = 4'd6,
    RxWindowSt  = 4'd7,
    RxIdleSt    = 4'd8,
    RxExitSt    = 4'd9,
    RxFailSt    = 4'd10
  } rx_state_e;

  typedef enum logic [2:0] {
    TxOffSt    = 3'd0,
    TxTrainSt  = 3'd1,
    TxAlignSt  = 3'd2,
    TxMarkerSt = 3'd3,
    TxDataSt   = 3'd4,
    TxWindowSt = 3'd5,
    TxIdleSt   = 3'd6,
    TxExitSt   = 3'd7
  } tx_state_e;

endpackage
