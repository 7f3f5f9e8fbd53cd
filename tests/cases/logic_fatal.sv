// Bench that stops on $fatal after its figure, for the runner's tests.
module logic_case;
    initial begin
        $display("unknown_outputs = 0");
        $fatal(1, "stimulus lost");
        $display("bench complete");
    end
endmodule
