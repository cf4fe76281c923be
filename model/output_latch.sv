// Static output latch with the open-defect screen

`timescale 1ns / 1ps

module output_latch (
    input  logic outp,
    input  logic outn,
    input  logic phi_t,
    output logic q
);

    // +defect=n removes the branch that holds q at 1, +defect=p the one that holds it at 0
    typedef enum logic [1:0] {NONE, OPEN_N, OPEN_P} defect_t;
    defect_t defect;

    initial begin : read_defect
        string name;
        if (!$value$plusargs("defect=%s", name))
            name = "none";
        if (name == "none")
            defect = NONE;
        else if (name == "n")
            defect = OPEN_N;
        else if (name == "p")
            defect = OPEN_P;
        else
            $fatal(1, "model: +defect=%s is not none, n or p", name);
    end

    // write while either comparator output is high
    always @(posedge outp) q = 1'b1;
    always @(posedge outn) q = 1'b0;

    // lose the held state to the test transistor
    // An open at the detection limit flips the latch only near the end of the 5 ns pulse,
    // so the flip comes 4 ns after the latch starts holding with phi_t low. A read taken
    // early in the pulse then still sees the old state.
    localparam real FLIP_DELAY = 4.0;

    function automatic bit under_test();
        return !phi_t && !outp && !outn
            && ((defect == OPEN_N && q === 1'b1) || (defect == OPEN_P && q === 1'b0));
    endfunction

    always @(negedge phi_t or negedge outp or negedge outn)
        if (under_test()) begin
            #(FLIP_DELAY);
            if (under_test())
                q = !q;
        end

endmodule
