# Static noise method

A glitch fails when the cell's output crosses the receiving side's VIL max while it should be low, or its VIH min while it should be high (Fogline specification, section 4.3). The receiving side is inv_1 of the same library and corner. This note covers the part built so far: the receiver's thresholds, each input pin's DC margin, and each arc's DC failing height. Immunity curves, propagation and the noise file come later, and signoff/pending lists them.

## Receiver thresholds

inv_1 is swept in DC from ground to VDD in 1 mV steps with 0.5 fF on Y. Its unity-gain points, where the magnitude of dY/dA crosses 1, are VIL max (the lower) and VIH min (the upper). Every unit runs this sweep itself, so a cell and its receiver always come from the same models and corner.

## DC margins

decks/transfer.sp sweeps one input pin in every sensitising state of its combinational arcs, with the side inputs held at their levels, and measures the unity-gain points of each output's transfer curve in ngspice (`deriv` of the output, then `meas dc ... when` on its magnitude). The pin's margin keeps the least over its states: the lowest VIL and the highest VIH. It is written as a library-level `input_voltage` group named after the cell and pin (sky130_fd_sc_hd__a21oi_2_A1) with `vimin` 0 and `vimax` VDD, and the pin refers to it with its `input_voltage` attribute. OpenSTA and Yosys read both without a word.

The three-state enable pin has no state of its own in which the output is driven both ways, and a storage cell's pins do not move Q in DC, so neither gets a margin yet.

## DC failing heights

The same sweep gives each arc state's DC failing height, the input level at which the output crosses the receiver's threshold. It is measured from the rail the input rests on: from ground for the rise kind and from VDD for the fall kind. A negative-unate output fails the rise kind where it falls through VIH min and the fall kind where, with the input coming down from VDD, it last rises through VIL max. A positive-unate output is the mirror image. These heights are the asymptotes of the immunity curves to come, and reports/characterisation.md lists them per unit with the margins.

## Second method

tests/second_method.rs ramps inv_1's input over 2 us in a transient, reads Y every 5 mV of the input, and finds the unity-gain points from finite differences and the failing height where Y falls through VIH min. At hd tt_025C_1v80 the DC sweep gave VIL max 0.6959 V, VIH min 0.8758 V and a rise failing height of 0.7929 V, and the slow ramp 0.6958 V, 0.8760 V and 0.7930 V (`cargo test --release --test second_method margins -- --nocapture`). The test fails beyond 10 mV, well inside the 180 mV between the two thresholds, so a swapped pair or a factor of two cannot pass.
