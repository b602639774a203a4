..  ----------------------------------------------------------------------------
..  notes.rst   Design failures met, with cause and fix
..  ----------------------------------------------------------------------------

Geoquad design notes
====================

Each note below is a failure met while the first whole circuit was built, with
its cause and the fix taken. Figures are from the schematic at tt unless a
note says otherwise.

1. Varactor fingers counted twice
---------------------------------

The kit symbol of cap_var_lvt writes both VM and m on its SPICE line, and the
model already scales by VM, so 280 fingers simulated as 280 squared (about
170 pF). The two tank varactors in gq_vco override the symbol format and pass
m alone, as the symbol's own LVS line does. Any later varactor must do the
same.

2. Varactor step at the bottom of the control range
---------------------------------------------------

With the varactor gate on the tank, the C-V step fell near vctrl = 0.5 V and
the upper half of the control range did not tune. The well side now sits on
the tank and the gate on vctrl. The model carries only 0.15 fF from the well to
the substrate, so the real n-well junction load on the tank is not simulated
yet.

3. Lock range too narrow with the tank Q as drawn
-------------------------------------------------

Without damping the tank was about 630 ohm differential, the swing reached 2.0
to 2.4 Vppd and the lock range only 45 to 60 MHz, because the lock range
follows the injected current over the tank amplitude. A 1.45 kohm res_high_po
across the tank (RDAMP in gq_vco) brings the one-sided lock range to about 70
to 80 MHz at tt. At 1 kohm the ff_hot swing fell to 0.44 Vppd. Lowering the
core current instead would have departed from the 4.5 mA source of the plan.

4. Selector load coil
---------------------

A coil that resonates with the selector's 112 fF of output capacitance alone
needs 37.85 nH a side, which is no on-chip coil, and at Q = 10 it would have put
more than 1 V peak on each output. The load coil is 5 nH differential (Q = 10)
and two anti-parallel 0.39 pF MIMs between out_p and out_n in gq_selector tune
it to 2.44 GHz.

5. Detector tail in triode
--------------------------

The level-shift resistor above the detector's reference diode was first drawn
at L 2.3 um (0.8 kohm), which left the tail in triode. At L 27 um (6.5 kohm) the
tail has 0.26 V across it at tt.

6. Detector offset with mismatch
--------------------------------

Without mismatch the detector offset is 0.002 % of its peak. With the kit's
mismatch models, 20 seeds at tt gave a sigma of 5.2 mV, 1.4 % of the 0.38 V peak,
against the 1 % of the readback budget. The switching quad's threshold mismatch
dominates. The readback row is simulated without mismatch, so this is not
seen by any row yet; it is listed in signoff/pending.

7. Start-up noise analysis saved nothing
----------------------------------------

The start-up bench's .save card restricted the noise analysis too, which then
saved no data and ran nothing. The bench now names its saved nodes with a save
command after the noise analysis.
