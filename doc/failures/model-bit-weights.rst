Model bit weights read from a floating top plate
================================================

Seen
----

The first cut of the model bench's array deck stepped each bit's bottom plate with the top
plate floating and read the top-plate step. At tt without mismatch bit 9 moved the top plate by
758.26 mV when stepped below ``vbias`` and by 763.86 mV above it, and the sum of the weights
over the input gain times 1.6 V came to 0.99779 against 0.99902 for an ideal binary array. Fed
to the model, that reads as about 1.2 LSB of DNL at the major carries, which the converter
does not have.

Cause
-----

The comparator's input and the switch junctions on the top plate change their capacitance
with the top-plate voltage, so a large floating step is not a capacitor ratio. The converter
itself decides with the top plate near ``vbias``, where only the ratios count.

Fix
---

Each bit's weight is the charge that its step drives into the top plate held at ``vbias``,
divided by the top plate's capacitance measured there with a known charge. The input gain is
taken the same way. At tt without mismatch every weight is then within 0.002% of its ideal
share (0.006% for bit 0) and the sum over the gain is 0.999005 (``measure/blocks.py``, hand
runs of the array deck).
