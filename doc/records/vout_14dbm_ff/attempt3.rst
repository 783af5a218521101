Delivered current at ff 70 C, attempt 3: fewer stages
=====================================================

Fewer stages were tried at ff 70 C from an ideal sine at the RF node with VOUT held at 1.0 V
(raw ngspice runs, 0.35 V peak, 0.5 pF coupling, Design failure notes, Delivered current short
at ff 70 C): N 16 gave 2.19 uA for 37 uW in, N 12 gave 1.32 uA for 26 uW and N 8 gave
-0.27 uA, so no stage count below 16 helps.
