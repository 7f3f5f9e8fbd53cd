// Bench with a syntax error, for the runner's tests.
module logic_case;
    initial begin
        $display("unknown_outputs = 0")
        $display("bench complete");
    end
endmodule
