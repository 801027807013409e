set block [ord::get_db_block]
foreach row $::ugard_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "post_pdn: laid [llength $::ugard_rows] ugard_dbl rows again"
