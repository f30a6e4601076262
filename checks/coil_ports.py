from coil_record import Unusable, box, db, layer, place, ports_of, read, region, run, um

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

    # the inductor's pins and device text
    labels = {name: layer(record, kind, "label") for name, kind, _ in ports}
    inductor = record.get("inductor")
    if inductor:
        if not isinstance(inductor, dict) or not isinstance(inductor.get("pins"), list):
            raise Unusable("record key 'inductor' has no list of pins")
        marker = box(inductor.get("marker"), "the inductor marker")
        pin_label = layer(record, "inductor_pin", "label")
        pin_shapes = region(layout, cell, layer(record, "inductor_pin"))
        for pin in inductor["pins"]:
            if not isinstance(pin, dict) or pin.get("layer") not in ("winding", "underpass"):
                raise Unusable(f"inductor pin {pin!r} has no layer of winding or underpass")
            name, area = pin.get("name"), box(pin.get("box"), f"the box of inductor pin {pin.get('name')}")
            found = [text for string, pair, text in texts if string == name and pair == pin_label]
            if len(found) != 1 or not area.contains(found[0].position()):
                findings.append(f"inductor pin {name} has {len(found)} texts on {pin_label[0]}/{pin_label[1]}, "
                                f"not one inside its pin box {place(area)} um")
            elif db.Texts(found[0]).interacting(pin_shapes & region(layout, cell, layer(record, pin["layer"]))).is_empty():
                findings.append(f"inductor pin {name} at {at(found[0])} lies on no pin shape over {pin['layer']} metal")
            labels[name] = pin_label
        if inductor.get("device"):
            device = layer(record, "device_text")
            found = [text for string, pair, text in texts if string == inductor["device"] and pair == device]
            if len(found) != 1 or not marker.contains(found[0].position()):
                findings.append(f"device text {inductor['device']} is not once on {device[0]}/{device[1]} "
                                f"inside the marker {place(marker)} um")
            labels[inductor["device"]] = device

    # texts that no port accounts for
    for string, pair, text in texts:
        if string not in labels:
            findings.append(f"text {string} at {at(text)} on {pair[0]}/{pair[1]} names no port of the record")
        elif pair != labels[string]:
            findings.append(f"text {string} at {at(text)} is on {pair[0]}/{pair[1]}, "
                            "not on the label layer of its port")
    return cell.name, findings


if __name__ == "__main__":
    run("coil_ports", check)
