# Sourced by a study's script once it has set $root, the project's folder:
# makes the scratch run folder $work, removed on exit, whose .spiceinit holds
# the kit's ngspice start-up, one thread and a fixed seed. ngspice reads
# .spiceinit from its working folder and writes bsim4v5.out there.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
if ! tclsh "$root/characterise/spiceinit.tcl" "$work"; then
    echo "could not write the kit's ngspice start-up into $work/.spiceinit" >&2
    exit 1
fi
