# gh_reference and gh_ldo: rhigh body left floating

**Failed.** With body=sub! on the rhigh resistors, the loop bench operating point reported "singular matrix: check node xref.sub!" and gmin and source stepping both failed.

**Cause.** Inside a .subckt, sub! is a local net that nothing else connects to. The resistor body then floats.

**Fix.** The body of every rhigh in both cells is the GND port.
