# dilnac: daily targets. Every simulation goes through `signoff sim`, which
# supplies the kit's models, the corner and the cells (signoff/dilnac.toml).
#
#   make sim                               ac and noise at the typical corner
#   make sim CORNER=ss VDD=1.08 T=85       ac and noise at that process, supply and temperature
#   make twotone F=450e6                   two-tone IIP3, tones at F and F + 5 MHz
#   make mc SEED=7                         iip2_tran, ac and noise over 40 mismatch draws from that seed,
#                                          recorded in doc/mc/ (CORNER as for make sim)
#   make layout                            the core's GDS (build/layout/lna_core.gds) and its picture
#   make pex                               the core extracted, fingers merged (build/pex/lna_core.spice)
#   make model                             the behavioural model at a corner (CORNER, VDD, T as for make sim):
#                                          its IIP3 against the transistors', its NF and each group's share
#   make test                              the measurement tests, then `signoff run` of the core and of dilnac
#   make datasheet                         doc/datasheet.md and its plots, from the signoff run in RUN
#   make headroom                          M1's room Vds1 - Vdsat1 on the schematic at the five corners (doc/headroom.md)
#   make ctrl                              the control block's self-checking Icarus bench (tb/ctrl_tb.sh)
#   make flow                              the control block through the kit's stock OpenROAD flow (build/flow/):
#                                          routing violations and each corner's worst setup and hold slack
#   make gl                                the control block's synthesised netlist and the two views the mode-step
#                                          benches run: its Icarus image for d_cosim and its transistor netlist

CONFIG  := signoff/dilnac.toml
# the stock OpenROAD flow (make gl, make flow)
export FLOW_HOME ?= /opt/orfs/flow
CORNER  ?= tt
VDD     ?=
T       ?=
F       ?= 450e6
SEED    ?= 7
PYTHON  ?= python3

# A process (tt, ss, ff) picks the locked corner of that process nearest T,
# with its resistor and MIM corners; VDD and T then override its supply and
# temperature. A corner's own name (ss_hot, ...) is taken as it is.
corner_of = $(strip $(if $(filter ss ff,$(1)),$(1)_$(if $(2),$(shell awk 'BEGIN { print ($(2) < 30) ? "cold" : "hot" }'),hot),$(1)))
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
RUN_CORNER = $(call corner_of,$(CORNER),$(T))

# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names and deletes them: two builds at once (signoff's
# fault builds) took each other's files, so each tree gets its own folder.
KLAYOUT_TMP := $(CURDIR)/build/klayout-tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: sim twotone mc test layout pex model ctrl flow
sim: pex
	signoff sim $(CONFIG) ac noise --corner $(RUN_CORNER) $(AT)

# The core's layout: the KLayout script with the kit's PCells; the picture in
# doc/ is generated with it (committed, the GDS never is).
layout:
	$(KLAYOUT) -r layout/lna_core.py -rd out=build/layout/lna_core.gds
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png

# Magic's extraction (signoff extract, with the project's own netlist taken
# away), then its fingers merged into the schematic's instances (DR13, DR15).
pex: layout
	signoff extract signoff/lna_core.toml lna_core -D pex=
	mkdir -p build/pex
	$(PYTHON) layout/merge.py build/extracted/lna_core.spice build/pex/lna_core.spice

model: pex
	signoff sim $(CONFIG) model --corner $(RUN_CORNER) $(AT)

ctrl:
	sh tb/ctrl_tb.sh

twotone: pex
	signoff sim $(CONFIG) twotone --corner $(RUN_CORNER) $(AT) --at f=$(F)

mc: pex
	-signoff sim $(CONFIG) iip2_tran ac noise --corner $(RUN_CORNER) $(AT) --samples 40 --seed $(SEED) --out build/mc
	$(PYTHON) doc/mc.py build/mc $(RUN_CORNER) $(SEED) doc/mc/$(RUN_CORNER)-seed$(SEED).md

test: pex gl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)

# make crossings: the supply and temperature crossings beyond the locked
# corners (signoff/crossings.toml), run once outside CI and written to
# doc/crossings.md. A missed row or a refused operating point is recorded, not
# judged: the table is written whatever the verdict; the script fails when a
# figure is lost without a refusal to explain it.
CROSSINGS := ff_hot_lv,ss_cold_hv,sf_lv_cold,sf_lv_hot,sf_hv_cold,sf_hv_hot,fs_lv_cold,fs_lv_hot,fs_hv_cold,fs_hv_hot,ss_bcs_hot_lv,ff_wcs_cold_hv,tt_bcs,tt_wcs

.PHONY: crossings
crossings: pex
	-signoff sim signoff/crossings.toml ac cmloop startup --corner $(CROSSINGS) -j 3 --out build/crossings
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.md

# make headroom: M1's room (Vds1 - Vdsat1) on the schematic at the five locked
# corners (signoff/headroom.toml), outside CI, written to doc/headroom.md.
.PHONY: headroom
headroom:
	signoff sim signoff/headroom.toml headroom --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/headroom
	$(PYTHON) doc/headroom.py build/headroom doc/headroom.md

# make datasheet: doc/datasheet.md and its plots (doc/datasheet_*.png), generated
# by doc/datasheet.py from a finished `signoff run signoff/dilnac.toml` (RUN) and
# from its own curve runs at the five corners (build/datasheet, JOBS cores). It
# reports signoff's table and verdict, and judges nothing.
RUN  ?= build/signoff/dilnac
JOBS ?= 2

.PHONY: datasheet
datasheet:
	test -f build/pex/lna_core.spice || $(MAKE) pex
	$(PYTHON) doc/datasheet.py $(RUN) -j $(JOBS)

# make flow: rtl/lna_ctrl.sv through the stock OpenROAD flow (flow/config.mk,
# flow/constraint.sdc), then each corner's worst slack (flow/ctrl_flow.sh).
flow:
	sh flow/ctrl_flow.sh

# make gl: the control block (rtl/lna_ctrl.sv) as the flow synthesises it: the
# stock OpenROAD flow's synthesis step on flow/config.mk, its work folder
# redirected to build/ctrl/flow (the flow's own run, flow/ctrl_flow.sh, keeps
# build/flow), and its netlist 1_2_yosys.v copied to build/ctrl/lna_ctrl_gl.v.
# CTRL_SYNTH=yosys maps the RTL with Yosys alone onto the kit's typical
# Liberty instead, for a tree without flow/config.mk; the default never falls
# back to it. Then the two views of that netlist the benches run:
# - build/ctrl/lna_ctrl.vvp, the Icarus image that d_cosim runs
#   (benches/modestep.sp): the netlist, the kit's cell models and the wrapper
#   benches/lna_ctrl_cosim.v. The models' specify blocks are left out
#   (-gno-specify): Icarus refuses their ifnone edge paths, their delays are
#   all 0, and the timing checks' delayed clock and data become plain copies;
# - build/ctrl/lna_ctrl.spice, the transistor netlist (benches/ctrlstep.sp):
#   Yosys write_spice onto the kit's cells' SPICE, pins in the order of their
#   .subckt lines, checked by benches/lna_ctrl_spice.py;
# - build/ctrl/lna_ctrl_state.inc (and _save.inc, _check.inc), the
#   flip-flops' state a few clocks before the reset walk's slice move, from
#   the netlist in Icarus, for ctrlstep's .ic and its checks that the
#   transistors hold and follow it (benches/lna_ctrl_state.py).
CTRL        := build/ctrl
CTRL_SYNTH  ?= flow
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_V   := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: gl
gl: $(CTRL)/lna_ctrl.vvp $(CTRL)/lna_ctrl.spice $(CTRL)/lna_ctrl_state.inc

ifeq ($(CTRL_SYNTH),flow)
$(CTRL)/lna_ctrl_gl.v: rtl/lna_ctrl.sv flow/config.mk flow/constraint.sdc
	rm -rf $(CTRL)/flow
	mkdir -p $(CTRL)/flow
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
	  $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(CTRL)/flow \
	  FLOW_VARIANT=base synth > $(CTRL)/flow/synth.log 2>&1 || (tail -n 30 $(CTRL)/flow/synth.log; exit 1)
	cp $(CTRL)/flow/results/ihp-sg13g2/lna_ctrl/base/1_2_yosys.v $@
else ifeq ($(CTRL_SYNTH),yosys)
$(CTRL)/lna_ctrl_gl.v: rtl/lna_ctrl.sv
	mkdir -p $(CTRL)
	yosys -q -l $(CTRL)/synth.log -p "read_slang rtl/lna_ctrl.sv --top lna_ctrl; synth -top lna_ctrl -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  write_verilog -noattr -noexpr $@"
else
$(error CTRL_SYNTH is flow (the default) or yosys, not $(CTRL_SYNTH))
endif

$(CTRL)/lna_ctrl.vvp: $(CTRL)/lna_ctrl_gl.v benches/lna_ctrl_cosim.v
	iverilog -g2012 -gno-specify -s lna_ctrl_cosim -o $@ benches/lna_ctrl_cosim.v $< $(STDCELL_V) \
	  2> $(CTRL)/iverilog.log || (cat $(CTRL)/iverilog.log; exit 1)

$(CTRL)/lna_ctrl.spice: $(CTRL)/lna_ctrl_gl.v benches/lna_ctrl_spice.py
	$(PYTHON) benches/lna_ctrl_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(CTRL)/lna_ctrl_state.inc: $(CTRL)/lna_ctrl_gl.v $(CTRL)/lna_ctrl.spice benches/lna_ctrl_state.py
	$(PYTHON) benches/lna_ctrl_state.py $(CTRL)/lna_ctrl_gl.v $(CTRL)/lna_ctrl.spice $@
