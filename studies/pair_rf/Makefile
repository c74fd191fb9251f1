# RF budget of the pair: make -f studies/pair_rf/Makefile
HERE := studies/pair_rf
RUN := build/study_pair_rf
R := 10

.PHONY: budget results
budget: $(RUN)/budget_5.log $(RUN)/budget_2.5.log

$(RUN)/budget_%.log: $(HERE)/budget.sp
	@mkdir -p $(RUN)/$*
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > $(RUN)/$*/.spiceinit
	@sed -e "s#@SIZING@#$(CURDIR)/studies/sizing#; s#@FW@#$*#g; s#@R@#$(R)#g" $< > $(RUN)/$*/run.sp
	@cd $(RUN)/$* && ngspice -b run.sp > run.out 2>&1 && grep -q '^job done' run.out
	@grep '^budget' $(RUN)/$*/run.out > $@

results: budget
	cat $(RUN)/budget_5.log $(RUN)/budget_2.5.log > $(HERE)/results/budget.txt
