// ============================================================================
// model_tb.sv    periods of the real-number model at a list of resistances
// ============================================================================
// Reads one resistance a line from the file named by +ohms=FILE, and prints
// `period OHM SECONDS` for each: the time between two rising edges of Q
// after two whole periods at that resistance. The model's parameters come
// from `define GOOMHO_MODEL_PARAMS in model_params.svh, written by the
// model bench; the design values stand where it is empty.
// ============================================================================
`timescale 1ns / 1ps
`include "model_params.svh"
`ifndef GOOMHO_MODEL_PARAMS
`define GOOMHO_MODEL_PARAMS
`endif

module model_tb;

    logic q, qn;
    goomho_model #(`GOOMHO_MODEL_PARAMS) dut (.q(q), .qn(qn));

    string   path;
    integer  file, status;
    real     ohm;
    realtime first;

    initial begin
        if (!$value$plusargs("ohms=%s", path)) begin
            $display("error: no +ohms=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot read %s", path);
            $finish;
        end
        while ($fscanf(file, "%f", ohm) == 1) begin
            dut.set_sensor(ohm);
            repeat (2) @(posedge q);
            @(posedge q);
            first = $realtime;
            @(posedge q);
            $display("period %.6e %.12e", ohm, ($realtime - first) * 1e-9);
        end
        $fclose(file);
        $display("done");
        $finish;
    end

endmodule
