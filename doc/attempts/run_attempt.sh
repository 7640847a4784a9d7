#!/bin/sh
# Rerun the kickback analysis and attempts on the current sizes.tcl: doc/attempts/run_attempt.sh [NAME...]
set -eu
cd "$(dirname "$0")/../.."

records=${*:-kickback_1 kickback_2 kickback_3}
jobs=${JOBS:-3}
limits=signoff/te_comparator.limits.toml

# Cell and bench decks as committed, copied once so that a rebuild during the run
# cannot give the base and the variants different sizes.
benches="transient kickback leakage offset"
make build/blocks/te_comparator/te_comparator.spice $(for bench in $benches; do echo build/benches/te_comparator/$bench.spice; done)
mkdir -p build/variants/base build/variants/benches
cp build/blocks/te_comparator/te_comparator.spice build/variants/base/te_comparator.spice
for bench in $benches; do
    cp build/benches/te_comparator/$bench.spice build/variants/benches/
done

configure() {
    name=$1
    folder=build/variants/$name
    cat > "$folder/$name.toml" <<EOF
include = "$limits"

[library]
cells = ["te_comparator"]
layout = ""
schematic = "$folder/te_comparator.spice"

[[bench]]
name = "transient"
deck = "build/variants/benches/transient.spice"

[[bench]]
name = "kickback"
deck = "build/variants/benches/kickback.spice"

[[bench]]
name = "leakage"
deck = "build/variants/benches/leakage.spice"

[[bench]]
name = "offset"
deck = "build/variants/benches/offset.spice"

[[bench]]
name = "charge"
deck = "doc/attempts/charge.spice"
EOF
}

# A missed row exits 1 and is still a result. Exit 2 means the run itself failed.
simulate() {
    name=$1
    bench=$2
    shift 2
    folder=build/variants/$name
    status=0
    signoff sim "$folder/$name.toml" "$bench" --schematic -j "$jobs" --out "$folder/$bench" "$@" \
        > "$folder/$bench.log" 2>&1 || status=$?
    if [ "$status" -gt 1 ]; then
        cat "$folder/$bench.log"
        echo "run_attempt: $name $bench failed" >&2
        exit 1
    fi
    grep '^row ' "$folder/$bench.log" || true
}

run_all() {
    name=$1
    echo "== $name"
    simulate "$name" transient
    simulate "$name" kickback
    simulate "$name" leakage
    simulate "$name" offset --corner tt_1v20_27 --samples 30
}

# the cell as committed, the reference of every record
configure base
run_all base
for corner in tt_1v20_27 ff_1v32_m40; do
    signoff sim build/variants/base/base.toml charge --schematic --corner "$corner" \
        --out "build/variants/base/charge/$corner" > "build/variants/base/charge_$corner.log" 2>&1 \
        || { cat "build/variants/base/charge_$corner.log"; exit 1; }
done

# Each variant is the cell plus its MK devices. A variant with its own sizes file is
# netlisted from the schematic with those sizes read after sizes.tcl.
for name in $records; do
    folder=build/variants/$name
    mkdir -p "$folder"
    base=build/variants/base/te_comparator.spice
    sizes=blocks/te_comparator/variants/$name.sizes.tcl
    if [ -f "$sizes" ]; then
        tclsh blocks/netlist.tcl blocks/te_comparator/te_comparator.sch "$folder/base.spice" "$sizes"
        base=$folder/base.spice
    fi
    python3 blocks/te_comparator/variants/make_variant.py "$name" --base "$base" --out "$folder/te_comparator.spice"
    configure "$name"
    run_all "$name"
done

python3 doc/attempts/records.py --analysis $records
