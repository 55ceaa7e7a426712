.subckt bindr_comp CC VOUT X VSS
* cmim top plates on CC and xz, so that the bottom plates' substrate capacitance sits on VOUT and VSS
xcc CC VOUT cap_cmim w=30.8e-6 l=30.8e-6  ; 1.42 pf, outer ugf about 1.2 mhz at no load, under c_x so that the cc loop crosses low enough at ss_bcs
xcx xz VSS cap_cmim w=31.6e-6 l=31.6e-6  ; 1.5 pf, with the drawn blocks' wiring on x the cc loop sits between the outer ugf and the gate pole
xrz X xz VSS rppd w=1e-6 l=23.1e-6  ; 6 kohm zero near 18 mhz gives the cc loop the phase lost to the small mirror
.ends bindr_comp
