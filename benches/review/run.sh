#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh    review case decks, run into a given folder
# ----------------------------------------------------------------------------
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
out=$(realpath -m "$1")
case "$out/" in
    "$repo"/*)
        echo "run.sh: $out is inside the repository" >&2
        exit 2
        ;;
esac
mkdir -p "$out"

# kit setup
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$out/"
cd "$out"

run() {
    echo "$2"
    ngspice -b "$1" > "$2.log" 2>&1
}

# decks at tt, 25 C
for deck in case2_igg_small case2_igg_sized case5_clamp_leak case5_ring_supply; do
    run "$here/$deck.sp" "$deck"
done

# Rewrite the small clamp deck for ss at 125 C in the output folder, because
# ngspice reads the corner section once per deck.
sed -e 's/ mos_tt$/ mos_ss/' -e 's/^\.temp 25$/.temp 125/' \
    "$here/case2_igg_small.sp" > case2_igg_small_ss.sp
run case2_igg_small_ss.sp case2_igg_small_ss

# hand checks
run "$here/hand_stage.sp" hand_stage
run "$here/hand_ioff.sp" hand_ioff
sed -e 's/ mos_tt$/ mos_ss/' -e 's/^\.temp 27$/.temp 125/' \
    "$here/hand_ioff.sp" > hand_ioff_ss.sp
run hand_ioff_ss.sp hand_ioff_ss

# Copy the ring deck with the slew lines ahead of its .endc. The copy runs
# from the output folder, so its include path is made absolute.
sed -e "s#^\.include \.\./\.\./#.include $repo/#" "$here/case5_ring_supply.sp" |
    awk -v extra="$here/hand_ring_edges.sp" \
        '/^\.endc$/ { while ((getline line < extra) > 0) print line } { print }' \
        > case5_ring_edges.sp
run case5_ring_edges.sp case5_ring_edges
