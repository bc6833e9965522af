module nr_taper_output (input A, output Y);
    assign Y = A;
endmodule
