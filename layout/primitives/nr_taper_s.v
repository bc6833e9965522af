module nr_taper_s (input A, output Y);
    assign Y = A;
endmodule
