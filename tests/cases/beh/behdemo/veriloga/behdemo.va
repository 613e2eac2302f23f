// behdemo_beh -- the test folder's behavioural model: a leakage conductance between the
// rails (ileak at vref) and the gate node VG, tied to VSS through rg.
`include "disciplines.vams"

module behdemo_beh(VDD, VSS, VG);
    inout VDD, VSS, VG;
    electrical VDD, VSS, VG;
    parameter real ileak = 1e-10 from [0:inf);
    parameter real vref = 1.2 from (0:inf);
    parameter real rg = 1e6 from (0:inf);
    analog begin
        I(VDD, VSS) <+ ileak * V(VDD, VSS) / vref;
        I(VG, VSS) <+ V(VG, VSS) / rg;
    end
endmodule
