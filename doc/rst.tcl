# ------------------------------------------------------------------------------
# rst.tcl     list-table printer of the table generators
# ------------------------------------------------------------------------------

# Prints a reStructuredText list-table with a header row.
proc table {widths header rows} {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts "   :widths: $widths"
    puts ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            puts [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts ""
}
