#!/bin/sh
case "$GMID_FAKE" in
    exit)
        echo "Error: unknown subckt: xn0 d g 0 0 nokit_nfet"
        exit 1 ;;
    silent) ;;
    chatter)
        echo "Warning: singular matrix:  check node d"
        echo "ivdex done sweep" ;;
    lone_check)
        echo "ivdex done sweep"
        echo "Checking parameters for BSIM 4.5 model xn0:nshort_model.48"
        echo "Warning: Toxe = 0 is not positive." ;;
    no_table)
        echo "ivdex done sweep" ;;
    table)
        cp "$GMID_FAKE_TABLE" sweep.txt
        echo "ivdex done sweep" ;;
    *)
        echo "GMID_FAKE is not set"
        exit 2 ;;
esac
exit 0
