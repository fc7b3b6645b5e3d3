# ------------------------------------------------------------------------------
# sizing_filtered.tcl  filtered gate supply asked for, no filter sized
# ------------------------------------------------------------------------------

set sizing {
    unit {
        width    2.85
        length   2.0
    }
    switch       {width 0.5 length 0.5}
    rowSwitch    {width 0.5 length 0.5}
    shifter {
        pullDown {width 3.2 length 0.5}
        pullUp   {width 0.5 length 0.5}
        input    {nmos {width 0.42 length 0.15} pmos {width 1.13 length 0.15}}
        buffer   {stages {{0.42 0.91} {1.2 2.59}}}
    }
    latch {
        pass     {nmos {width 0.42 length 0.5} pmos {width 0.91 length 0.5}}
        forward  {nmos {width 0.42 length 0.5} pmos {width 0.91 length 0.5}}
        feedback {nmos {width 0.42 length 0.5} pmos {width 0.91 length 0.5}}
        output   {nmos {width 0.42 length 0.5} pmos {width 0.91 length 0.5}}
    }
    drivers {
        leaf        {stages {{0.42 0.91}}}
        column      {stages {{0.42 0.91} {1.22 2.63} {3.52 7.58}}}
        address     {stages {{0.42 0.91} {1.66 3.58}}}
        leafAddress {stages {{0.42 0.91} {1.17 2.52} {3.21 6.91}}}
    }
    gates {
        decoder  {nmos 1.68 pmos 0.91}
        gating   {nmos 0.84 pmos 0.91}
        delay    {nmos 0.42 pmos 0.91 stages 2}
        select   {nmos 0.42 pmos 1.82}
    }
    delay        {stages 4 nmos 0.42 pmos 0.91 loadNmos 3.73 loadPmos 8.03}
    filteredGateSupply 1
    outputCap    {model sky130_fd_pr__cap_mim_m3_1 width 9.85 length 9.85}
}
