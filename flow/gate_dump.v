// Switching record of the design under test, for power at typical.
`ifdef GATE_SCOPE
module gate_dump;
    string file;

    initial begin
        if ($value$plusargs("vcd=%s", file)) begin
            $dumpfile(file);
            $dumpvars(2, `GATE_SCOPE);
        end
    end
endmodule
`endif
