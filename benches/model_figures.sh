#!/usr/bin/env bash
# usage: model_figures.sh ROOT [STIMULUS] VDD, in a model bench's run folder once its runs have ended
# Reads the block runs into the model's parameters, runs the model in Icarus and prints the
# bench's figures, against the transistor read in read/ where its STIMULUS is given.
set -euo pipefail
case $# in
    2) root=$1 stimulus= vdd=$2 ;;
    3) root=$1 stimulus=$2 vdd=$3 ;;
    *) echo "usage: model_figures.sh ROOT [STIMULUS] VDD" >&2; exit 2 ;;
esac
python=(env PYTHONPATH="$root/python" python3)

# PARAMETERS
"${python[@]}" -m regfile.model_bench parameters "$vdd" \
    sense_trip/run.log read_current/run.log bitline/run.log \
    replica_trip/run.log replica_current/run.log replica_bitline/run.log read_path/run.log > parameters.txt

# MODEL
defines=()
while read -r name _ value; do
    defines+=("-Pread_tb.$name=$value")
done < parameters.txt
iverilog -g2012 -o model.vvp "${defines[@]}" "$root/model/regfile.sv" "$root/model/read_tb.sv"
vvp -n model.vvp +vectors="$root/build/vectors/model_read.txt" > model_read.log
vvp -n model.vvp +vectors="$root/build/vectors/random.txt" > random.log
for log in model_read.log random.log; do
    if grep -q '^FATAL\|^ERROR' "$log"; then
        echo "model: the model failed, see $PWD/$log" >&2
        exit 1
    fi
done

# FIGURES
transistor=()
if [ -n "$stimulus" ]; then
    "${python[@]}" -m regfile.readout model_read "$stimulus" read "$vdd" > transistor.txt
    transistor=(transistor.txt)
fi
"${python[@]}" -m regfile.model_bench figures parameters.txt model_read.log random.log "${transistor[@]}"
