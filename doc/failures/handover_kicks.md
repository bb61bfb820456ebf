# The handover stepped VOUT by up to 100 mV

`signoff sim` of handover at tt showed four separate causes, fixed in turn:

- The load driver's 1:100 mirror waited about 0.4 us to charge its gate from zero reference and then stepped the load by 0.1 to 0.2 mA. The driver became 1:10, and the handover reference idled at 0.2 uA (2 uA of load) until a standing 50 nA in the driver's reference took its place (see the note on the load driver's edge).
- Leaving two-stage mode, I_off switched off while the stage-2 mirror still held current, so mg dipped, M_MAIN doubled its current and the comparator switched three times in 27 ns. An NMOS on d2 now empties the mirror at once.
- The main path entered at an M_SUB current of 0.1 mA, below the rising trip. The loop's recovery from the mode change then drove M_SUB past the entry point and VOUT rose 60 mV. I_off of 180 uA (144 uA once K became 12.5) moves the entry to about 0.45 mA, above the trip.
- Head and foot switches on the two-stage sink and source kicked nbias and pbias through their gate capacitance, and a drain switch on the PMOS source dumped 0.16 pC into the fold. The two-stage units now add a sink only, on a small drain switch.

With all four, the whole signoff run reads 33.4 mV and two switches at tt, 33.8 mV at slow_cold and 39.3 mV at fast_hot.
