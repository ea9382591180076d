// wc_analog: behavioural model of the analog macro, for logic benches and SoC integration.
//
// Behavioural, not synthesisable: the macro itself is transistors (cells/wc_analog.spice). Ports as
// the macro's; its supplies VDDA and VSSA are left out (the model assumes 1.62 to 1.98 V on VDDA).
// OUT is low in power-down (PD high) and while HOLD holds VOUT at 0. FORCE lifts VOUT and OUT goes
// high (unless FORCE_FAILS). On release, and on a change of RANGE while released, OUT stays high when
// the die is slower than the selected range's switching point; otherwise it falls T_COLLAPSE later.
// An unknown PD, HOLD or FORCE gives an unknown OUT (PD high alone gives 0); an unknown RANGE at a
// release leaves OUT unknown until the next force, hold or power-down.
`timescale 1ns / 1ps

module wc_analog #(
    // the die against each range's switching point (1: slower, OUT stays high in that range)
    parameter bit SLOW_ST = 1'b0,                // range ST (RANGE = 1): 1 for a slow die
    parameter bit SLOW_TF = 1'b0,                // range TF (RANGE = 0): 1 for a typical or slow die
    // Times are reals in this file's unit, 1 ns: Icarus 13 reads a time literal here as 0.
    // release to OUT low: row settle's 3.30 us (tt, 25 C, extracted core); 3.89 us at ss, 125 C
    parameter realtime T_COLLAPSE = 3300.0,
    parameter bit FORCE_FAILS = 1'b0,            // a dead forcer: FORCE does not lift VOUT
    // A die near its switching point collapses late, and by a time that varies from release to
    // release: the first N_LATE releases after PD falls that collapse take T_LATE (default: between
    // wc_seq's two samples at its default counts, 8.0 and 8.5 us after release).
    parameter int unsigned N_LATE = 0,
    parameter realtime T_LATE = 8250.0
) (
    output logic OUT,
    input  logic PD,
    input  logic HOLD,
    input  logic FORCE,
    input  logic RANGE
);

  logic up = 1'b0;             // VOUT forced or at its upper operating point
  logic forced = 1'b0;         // FORCE high before this change
  int unsigned n_late = 0;     // late collapses since PD fell
  int unsigned gen = 0;        // input changes so far
  int unsigned due = 0;        // the change whose collapse falls due now

  // state; a change of the inputs voids a pending collapse
  always @(PD or HOLD or FORCE or RANGE) begin
    gen++;
    if (PD !== 1'b0) begin
      up = 1'b0;
      n_late = 0;
    end else if (HOLD !== 1'b0) begin
      up = 1'b0;
    end else if (FORCE !== 1'b0) begin
      if (!FORCE_FAILS) up = 1'b1;
    end else if (up === 1'b1) begin
      if (RANGE !== 1'b0 && RANGE !== 1'b1) up = 1'bx;
      else if (!(RANGE ? SLOW_ST : SLOW_TF)) begin
        if (forced && n_late < N_LATE) begin
          due <= #(T_LATE) gen;
          n_late++;
        end else due <= #(T_COLLAPSE) gen;
      end
    end
    forced = (FORCE === 1'b1);
  end
  always @(due) if (due == gen) up = 1'b0;

  // Schmitt buffer
  assign OUT = (PD === 1'b1) ? 1'b0 :
               (^{PD, HOLD, FORCE} === 1'bx) ? 1'bx :
               HOLD ? 1'b0 : up;

endmodule
