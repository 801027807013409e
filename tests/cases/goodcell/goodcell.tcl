# goodcell: badcell with its nfet at the least width (w=0.36, nfet_wmin), for
# tests/build.test: the same build driver run the same way must write the GDS and LEF, so
# that badcell's failure is the parameter's doing and not the harness's.

namespace eval goodcell {}

proc goodcell::draw {} {
    ugard::frame goodcell 7 {}
    ugard::nfet -w 0.36 -nf 1 -origin {0.585 0.235}
}
