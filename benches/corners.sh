# Corners of the specification, for the ngspice bench scripts

# Print the process, resistor library, temperature and vdd of a corner
corner() {
  case $1 in
    tt)            echo "tt typ 27 1.2" ;;
    ss_cold | ssc) echo "ss wcs -40 1.08" ;;
    ss_hot | ssh)  echo "ss wcs 125 1.08" ;;
    ff_cold | ffc) echo "ff bcs -40 1.32" ;;
    ff_hot | ffh)  echo "ff bcs 125 1.32" ;;
    *) echo "run.sh: unknown corner $1" >&2; return 1 ;;
  esac
}

# Print a corner as the tables name it
corner_label() {
  local conditions mos res temp vdd
  conditions=$(corner "$1") || return 1
  read -r mos res temp vdd <<< "$conditions"
  printf '%s, %.2f V, %s C, %s\n' "$mos" "$vdd" "$temp" "$res"
}
