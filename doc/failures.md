# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations in ngspice 45 with the kit models.

## Reference

- The block bench's transient at ss_hot stopped at 1.7 us with "timestep too small" at an internal node of the pMOS diode stack, and the deck read this as a reference that did not start. The kit's PSP models do not converge there with trapezoidal integration. The bench now uses Gear integration with reltol 1e-4 and checks that the transient reached its stop time.
- The first sizing gave a vbn copy current 13% above the vbp copy (0.556 against 0.496 uA at tt). nMOS DIBL between the diode's VDS of 0.32 V and the copy's 0.6 V, and a stacked composite running about 4% weak, caused it. The diode composite is now 9/8 of a unit (9 strings of 8 units), and the copies agree within 1% at tt.
