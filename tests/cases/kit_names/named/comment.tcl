# the poly bus keeps the SKY130 spacing
proc domlay::case::space {} {
    return [domlay::steps poly.space]
}
