// za_decap_4: decoupling capacitor between VDD and VSS, no logic. Hand-written model.
`timescale 1ns/1ps
module za_decap_4 ();
endmodule
