# Supply rejection at 100 kHz was 14 dB

Above the loop's dominant pole, C_M holds x to VOUT, so VIN ripple reaches the Vsg of both pass devices and the rejection is about GBW / f with GBW = gm_c / C_M. With 11 pF this was 0.84 MHz, and a scratch AC run of the core blocks at tt, 10 mA and 1.5 V read 14.3 dB.

The first fix opened 7 pF of C_M with a PMOS switch in two-stage mode. It reached 21 to 23 dB, but the open plate followed x during a fast step and dumped its charge when the switch closed again. `signoff sim` of step_down at fast_hot read 641 mV of overshoot, and the handover chattered at tt.

Fix: in two-stage mode an NMOS switch joins four more Mc1 units to the fold and a second switch joins a nine-unit sink, so gm_c doubles with no stored charge. In the whole signoff run the psr bench reads 24.05 dB at tt, 24.03 dB at slow_cold and 24.08 dB at fast_hot, and step_down's overshoot is 95 to 115 mV over the corners (schematic).
