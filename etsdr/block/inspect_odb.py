# Connections and placements of a routed database
import json
import sys

# odb exists only in OpenROAD's Python: openroad -python -exit inspect_odb.py DB JSON
import odb

SUPPLIES = ("POWER", "GROUND")


def main(database, target):
    db = odb.dbDatabase.create()
    odb.read_db(db, database)
    block = db.getChip().getBlock()
    unit = block.getDbUnitsPerMicron()

    def box(shape):
        return [shape.xMin() / unit, shape.yMin() / unit, shape.xMax() / unit, shape.yMax() / unit]

    # collect pins and ports of signal nets
    connections = []
    untouchable = []
    for net in block.getNets():
        if net.getSigType() in SUPPLIES:
            continue
        for term in net.getITerms():
            instance = term.getInst()
            connections.append([net.getName(), instance.getName(), instance.getMaster().getName(),
                                term.getMTerm().getName()])
        for term in net.getBTerms():
            connections.append([net.getName(), "", "", term.getName()])
        if net.isDoNotTouch():
            untouchable.append(net.getName())

    # record placements
    instances = {}
    for instance in block.getInsts():
        instances[instance.getName()] = {
            "master": instance.getMaster().getName(),
            "box": box(instance.getBBox()),
            "orient": instance.getOrient(),
        }

    with open(target, "w") as file:
        json.dump({"die": box(block.getDieArea()), "connections": connections, "instances": instances,
                   "dont_touch": untouchable}, file)


if __name__ == "__main__":
    main(*sys.argv[1:3])
