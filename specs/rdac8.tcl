# ------------------------------------------------------------------------------
# rdac8.tcl     specification of the 8-bit resistor-string DAC
# ------------------------------------------------------------------------------

# filteredSupply: on the extracted core VOUT and the selected path couple
# 13.6 fF to VDDA and to the lines held high, against 4.3 fF of closed gates
# in the schematic, and the ff_cold feed-through bench gives 0.230 LSB of
# bounce with the line drivers on VDDA (doc/design_review.rst, R27), over
# the 0.2 LSB share: the drivers take the filtered branch.
#
# breakStages: with 4 stages a select line rose through 0.5 V before the
# old one fell through it, by 0.06 ns on the schematic's decoder and by
# 0.22 ns on its capacitance-only extraction at ff_cold; 8 stages leave
# 0.12 ns and 0.09 ns (doc/design_review.rst, R33).
#
# clockWiring: signoff's capacitance-only extraction of rdac8_strip puts
# 54.9 fF of wiring on L and 51.3 fF on LB, which run through the eight
# slices on metal 3; the greater over eight slices is 6.86 fF a slice. The
# LOAD path predicted without it was 0.49 of the extracted strip's at tt
# (doc/design_review.rst, R19).

set spec {
    name     rdac8
    kit      sky130A
    bits     8
    vrefh    1.0
    limits   signoff/rdac8.limits.toml

    sizing {
        load              2e-12
        outputCap         0.2e-12
        rippleBand        {1 100e3}
        noiseBand         {1 12800}
        switchLength      0.5

        irefFactor        1.2
        settlingFactor    1.5
        psrrMargin        6
        dnlSigmas         4.5
        inlPercentile     0.9
        dnlWiring         0.05
        inlWiring         0.1

        shifterRatio      2
        breakStages       8
        fanout            4
        pullUpWidth       0.5
        minimumWidth      0.42

        feedthroughWiring 0.3
        feedthroughBounce 0.2
        supplyResistance  10
        delayStages       4
        holdMargin        0.5e-9
        holdFactor        2
        setupLimit        100e-9
        rampFactor        1.3
        nodeWiring        3.05e-15
        clockWiring       6.86e-15

        filteredSupply    1
        filterRatio       0.05
        filterDroop       0.2

        montecarlo        {seed 1 sets 200}
    }
}
