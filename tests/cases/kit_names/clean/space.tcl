# the poly bus keeps the kit's poly spacing
proc domlay::case::space {} {
    return [domlay::steps poly.space]
}
