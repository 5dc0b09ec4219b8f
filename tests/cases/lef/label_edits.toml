# Label edits on a freshly generated INV_X4 that the LEF writer must refuse
# rename gives labels new text; add places another label on the spot of an existing one

[[case]]
name = "input_and_output_labels_exchanged"
rename = { A = "Y", Y = "A" }
says = "INV_X4: input A reaches no gate"

[[case]]
name = "second_input_label_on_output"
add = [{ label = "A", at = "Y" }]
says = "INV_X4: labels A and Y sit on one pin shape"
