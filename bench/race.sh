#!/usr/bin/env bash
# the dline bench with the band picks taken from the search's races (make race)
DLINE_RACES=1 exec bash bench/dline.sh
