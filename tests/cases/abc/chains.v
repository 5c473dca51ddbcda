// Inverter, buffer and two-level chains

// Synthesis keeps a buffer as a wire, so only the three inverting paths map to cells.
module t (input a, input b, input c, input d, output inverted, output buffered, output inverted_buffered,
          output buffered_inverted);
    wire first, second;

    // One gate each
    assign inverted = ~a;
    assign buffered = b;

    // Inverter into a buffer
    assign first = ~c;
    assign inverted_buffered = first;

    // Buffer into an inverter
    assign second = d;
    assign buffered_inverted = ~second;
endmodule
