from coil_record import db, layer, place, ports_of, read, region, run, um

KEYS = ("cell", "layers", "ports")


def texts_of(layout, cell):
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            texts.append((text.string, (info.layer, info.datatype), text))
    return texts


def at(text):
    return f"({um(text.x)} {um(text.y)}) um"


def check(gds, record_path):
    layout, cell, record = read(gds, record_path, KEYS)
    ports = ports_of(record)
    texts = texts_of(layout, cell)
    findings = []
    for name, kind, port in ports:
        label = layer(record, kind, "label")
        drawing = layer(record, kind)
        found = [text for string, pair, text in texts if string == name and pair == label]
        if len(found) != 1:
            findings.append(f"port {name} has {len(found)} texts on its label layer {label[0]}/{label[1]}, not one")
            continue
        text = found[0]
        if not port.contains(text.position()):
            findings.append(f"text {name} at {at(text)} lies outside its port box {place(port)} um")
        if db.Texts(text).interacting(region(layout, cell, drawing)).is_empty():
            findings.append(f"text {name} at {at(text)} lies on no {kind} metal ({drawing[0]}/{drawing[1]})")

    # texts that no port accounts for
    labels = {name: layer(record, kind, "label") for name, kind, _ in ports}
    for string, pair, text in texts:
        if string not in labels:
            findings.append(f"text {string} at {at(text)} on {pair[0]}/{pair[1]} names no port of the record")
        elif pair != labels[string]:
            findings.append(f"text {string} at {at(text)} is on {pair[0]}/{pair[1]}, "
                            "not on the label layer of its port")
    return cell.name, findings


if __name__ == "__main__":
    run("coil_ports", check)
