// ---------------------------------------------------------------------------
// bus_slice.v            Eight-bit bus slice for the mapping proof
// ---------------------------------------------------------------------------

// The mapping script defines EBUFN as the library's ebufn_2 cell, so one file
// serves hd and hdll; a Liberty without ebufn_2 leaves EBUFN undefined and the
// bus is driven straight from the data. A net with more than four loads is
// buffered, and with both buffer cells present each half is mapped with one
// barred, so both buffer functions enter the netlist that is proven.

// NAND or NOR of each bit pair, picked by one net that loads every bit
module bus_slice_select (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       invert,
    output wire [7:0] y
);
    assign y = invert ? ~(a & b) : ~(a | b);
endmodule

// data flipped by the grant, and the active-low drive enable
module bus_slice_drive (
    input  wire [7:0] y,
    input  wire       grant,
    input  wire       request,
    output wire [7:0] data,
    output wire       drive_n
);
    assign data = y ^ {8{grant}};
    assign drive_n = ~(grant & request);
endmodule

module bus_slice (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       invert,
    input  wire       grant,
    input  wire       request,
    output wire [7:0] y,
    output wire [7:0] bus
);
    wire [7:0] data;
    wire       drive_n;

    bus_slice_select select (.a(a), .b(b), .invert(invert), .y(y));
    bus_slice_drive drive (.y(y), .grant(grant), .request(request), .data(data), .drive_n(drive_n));

`ifdef EBUFN
    // three-state drivers onto the bus
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : driver
            `EBUFN slice (.Z(bus[k]), .A(data[k]), .TE_B(drive_n));
        end
    endgenerate
`else
    assign bus = data;
`endif
endmodule
