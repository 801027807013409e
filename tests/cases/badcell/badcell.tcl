namespace eval badcell {}

proc badcell::draw {} {
    ugard::frame badcell 7 {}
    ugard::nfet -w 0.30 -nf 1 -origin {0.585 0.235}
}
