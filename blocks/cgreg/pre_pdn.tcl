set ::ugard_rows {}

# The stock PDN makes a followpin rail of every row, and a ugard_dbl row would put VPWR on
# a VGND rail of the hd rows under it. The double-height rows are taken out here and laid
# again by post_pdn.tcl, after the rails exist.
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] ne "ugard_dbl"} continue
    lappend ::ugard_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] \
        [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
puts "pre_pdn: took out [llength $::ugard_rows] ugard_dbl rows"
