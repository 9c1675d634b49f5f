// Reset test output with its unknown_outputs line twice
module gribuf_reset_tb;
    initial begin
        $display("unknown_outputs = 0");
        $display("unknown_outputs = 1");
        $finish;
    end
endmodule
