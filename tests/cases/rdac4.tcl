# ------------------------------------------------------------------------------
# rdac4.tcl     specification of a 4-bit resistor-string DAC
# ------------------------------------------------------------------------------

set spec {
    name     rdac4
    kit      sky130A
    bits     4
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
