#!/bin/sh
# Runs the write decks of hcg_dlxtp_1 and prints their figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

for deck in readback_tt_025C_1v80 readback_ss_100C_1v60 readback_ff_n40C_1v95 readback_sf_025C_1v80 \
        readback_fs_025C_1v80 readback_sf_100C_1v60 readback_sf_n40C_1v60 readback_fs_100C_1v60 \
        readback_fs_n40C_1v60 margin_ss_100C; do
    run_deck "$deck" "${deck}_"

    # The chosen widths must write at every corner.
    case "$deck" in
        readback_*)
            if [ "$(grep -c '^write[01]_written = 1$' "$log")" -ne 2 ]; then
                echo "$deck: the chosen widths did not write and read back both values" >&2
                status=1
            fi ;;
    esac
done

exit $status
