# A sizing table of a run without the previous array table
return {
    capacitor {unit_side 2.75 c0_height 37.0 default 25}
    icontrol 4.394722650070268e-5
}
