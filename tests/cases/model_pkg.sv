// ----------------------------------------------------------------------------
// model_pkg.sv  sequencer constants for the model tests
// ----------------------------------------------------------------------------
package model_pkg;
  localparam int SEARCH_WINDOW  = 128;
  localparam int FINE_WINDOW    = 1024;
  localparam int GAIN_WINDOW    = 1024;
  localparam int GAIN_K         = 714;
  localparam int LOCK_WINDOW    = 256;
  localparam int LOCK_WINDOWS   = 4;
  localparam int LOCK_TOLERANCE = 1;
  localparam int BIAS_SETTLE    = 64;
  localparam int FORCE_SETTLE   = 32;
  localparam int BAND_SETTLE    = 8;
  localparam int ACQUIRE_SETTLE = 64;
endpackage
