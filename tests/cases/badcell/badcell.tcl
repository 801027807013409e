# badcell: a layout script with one bad primitive parameter, for tests/build.test. The frame
# is good; the nfet's w=0.30 is below the template's nfet_wmin (0.36 um), so ugard::nfet
# must stop the build with its message and no GDS may be written.

namespace eval badcell {}

proc badcell::draw {} {
    ugard::frame badcell 7 {}
    ugard::nfet -w 0.30 -nf 1 -origin {0.585 0.235}
}
