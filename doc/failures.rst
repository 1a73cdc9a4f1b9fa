Design failures
===============

Each failure met while building the circuit is kept here with its cause, its fix and the number of
attempts made. Open entries are also rows of ``signoff/pending``.

Open
----

IF response not flat in wide mode
   The held-switched response departs from its 0.5 GHz value by 2.0 dB at tt and 5.3 dB at
   ss_cold (row if_flatness, limit 1.5 dB). The output node holds about 290 fF against the plan's
   150 fF, from the loads' drain and gate-drain charge, the quad drains and the follower inputs, so
   the narrow-mode pole sits near 2.6 GHz and the feedback must cancel more than half of the
   capacitance. Its strength then spreads with gmp·gmf over the corners: ff peaks by 3.1 dB and
   ss_cold droops by 5.3 dB. Attempts, 3:

   1. NMOS feedback pair fed from OUTP and OUTN, feedback inductor from 0.65 to 1.3 nH: 4.7 to
      8.3 dB at tt, and a larger inductor made it worse, because the loads' Miller capacitance put
      the inductor's resonance with the gate node inside the band.
   2. PMOS pair fed from the buffered outputs, Miller neutralization from the opposite output and
      2.5 mA of feedback current: 2.0 dB at tt, the present circuit.
   3. A sweep of the inductor (0.7 to 0.9 nH), the damping resistor (5 to 24 µm of rppd) and the
      neutralization (8 to 12 µm square): 1.22 dB at tt at best, but with a peak return ratio of
      1.28, so every setting below 1.5 dB broke the 0.8 ceiling of peak_return_ratio_dm and none
      was kept.

Compression at -12 dBm
   1.21 dB at tt and up to 2.12 dB at ss_cold (row compression, limit 1 dB). The core gain of
   8.4 dB at tt swings the outputs by about ±0.3 V per side, more than the stack of transconductor,
   quad and loads holds at 1.14 V, and the p1db bench finds the loads and the quad below
   saturation at the peak. No attempt made yet.

IBQ above the bias block's output range at ss_cold
   The quad-gate replica in the LO buffer needs IBQ within 30 mV of VDD at ss_cold, where the bias
   block's cascoded PMOS output needs 0.19 V. The replica current then falls and the quad sources
   sit some tens of millivolts low. Conversion gain at ss_cold is 6.5 dB, so no row fails on it.
   No attempt made yet.

Fixed
-----

Common-mode amplifier without headroom
   The first error amplifier, an NMOS pair with a tail, left its tail in triode with VREF at
   0.7 V, ran out of output range, and left the outputs at 0.50 V instead of 0.70 V. Fixed by an
   amplifier with grounded sources whose sense current is mirrored into VCM against a reference
   device on VREF. Attempts: 3 (larger pair and tail, then a PMOS mode switch in the VCM diode in
   place of an NMOS one, then the grounded-source amplifier).

Output common mode latched low when the LO started
   With an NMOS feedback pair biased by a triode replica of its tail, the outputs fell from 0.67 V
   to 0.1 V within 1.5 ns of the LO starting. A falling common mode at the pair's inputs pushed the
   tail into triode, less feedback current then left VCM through the inductors, VCM rose and the
   loads weakened further. A saturated tail with 0.2 V across it latched the same way. Fixed by a
   PMOS pair fed from the buffered outputs, whose tail gains headroom as the common mode falls.
   Attempts: 2.

Common-mode loop with 3.5° of margin
   A first grounded-source amplifier gave a common-mode return ratio of 16 and 3.5° of margin in
   wide mode. A capacitor from the sense node to VCM made it unstable (-8.6° with 0.49 pF). Fixed
   by matching the sense and reference devices one to three and mirroring the sense current three
   times, which gave 66° to 123° over the corners (the ratio was later raised to 3.5, below).
   Attempts: 2.

Common-mode loop gain below unity at ss_cold
   With the sense current mirrored three times, the common-mode return ratio at ss_cold in narrow
   mode with the quad switched was 0.83, so the loop no longer held the output common mode there.
   A mirror of four gave 1.43 but left 49.5° of margin at ff. Fixed by a ratio of 3.5, which gives
   1.12 at ss_cold and 57° at ff. Attempts: 2.

Conversion gain collapsed at the slow corners
   The common-mode reference current came from VREF less a threshold, which fell fourfold at
   ss_cold, so the outputs dropped to 0.26 V and the gain to -9.9 dB (-7.7 dB at ss). Fixed by a
   VCM sink mirrored from IBCM that carries the diode's current, with the error amplifier's two
   halves cancelling at balance. Attempts: 1.

LO tank off tune in the whole mixer
   The LO buffer's tank was centred with ideal current sinks under the quad. In the mixer the
   transconductor loads the quad differently, and the quad drive fell to 0.21 V and the conversion
   gain to 4.1 dB at tt. Fixed by re-centring the tank on the whole mixer (0.405 nH) and raising
   the tail to 30 times IBLO, which gives 0.39 V and 6.6 dB. Attempts: 1.

Supply rejection short in one mismatch sample
   With the common-mode sense current mirrored three times, sample 1 of the fixed-seed run gave
   29.4 dB against 30 dB, the other nine 31 to 48 dB. After the ratio moved to 3.5 for the
   common-mode loop gain (above), the least sample gives 31.2 dB. No change was aimed at the
   rejection itself, so its margin is small. Attempts: 0.

Feedback tail without bias current
   The bias block sourced IBFB while the feedback tail's diode expected a sunk current, so the line
   carried nothing. Fixed by sinking IBFB in the bias block. Attempts: 1.

Follower current low at ss
   The followers' mirror diode (2 µm by 0.5 µm) held IBIF about 0.95 V below VDD, outside the bias
   block's range, and the follower current was 11% low at ss. Fixed by a 3 µm by 0.3 µm diode and
   an 80-fold source of the same length. Attempts: 1.
