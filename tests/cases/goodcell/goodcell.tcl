namespace eval goodcell {}

proc goodcell::draw {} {
    ugard::frame goodcell 7 {}
    ugard::nfet -w 0.36 -nf 1 -origin {0.585 0.235}
}
