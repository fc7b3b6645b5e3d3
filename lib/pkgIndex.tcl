# ------------------------------------------------------------------------------
# pkgIndex.tcl     package index of the ocodacsizer library
# ------------------------------------------------------------------------------

foreach {name file} {
    ocodacsizer::toml      toml.tcl
    ocodacsizer::spec      spec.tcl
    ocodacsizer::strplan   strplan.tcl
    ocodacsizer::netlist   netlist.tcl
    ocodacsizer::layout    layout/string.tcl
    ocodacsizer::layout::switches layout/switches.tcl
    ocodacsizer::layout::core layout/core.tcl
    ocodacsizer::layout::gates layout/gates.tcl
    ocodacsizer::layout::bit layout/bit.tcl
    ocodacsizer::layout::drivers layout/drivers.tcl
    ocodacsizer::layout::filter layout/filter.tcl
    ocodacsizer::layout::strip layout/strip.tcl
    ocodacsizer::layout::top layout/top.tcl
    ocodacsizer::output    output.tcl
    ocodacsizer::bench     bench.tcl
    ocodacsizer::budget    budget.tcl
    ocodacsizer::spicerun  spicerun.tcl
    ocodacsizer::char      char.tcl
    ocodacsizer::size      size.tcl
    ocodacsizer::measure   measure.tcl
    ocodacsizer::hold      hold.tcl
    ocodacsizer::postlayout postlayout.tcl
    ocodacsizer::cellcheck cellcheck.tcl
    ocodacsizer::stripcheck stripcheck.tcl
} {
    package ifneeded $name 1.0 [list source [file join $dir $file]]
}
