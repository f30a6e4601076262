proc domlay::case::model {type} {
    if {$type eq "n"} {
        return sg13_lv_nmos
    }
    return [domlay::rule mos.p.model]
}
